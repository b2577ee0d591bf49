/* kerf test input: a made-up macro, not a kit library */
/* ------------------------------------------------------------------------ */
/* bus_macro.lib  register file macro with bus pins */
/* ------------------------------------------------------------------------ */
library (bus_macro) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    bus_naming_style : "%s[%d]";

    type (byte) {
        base_type : array;
        data_type : bit;
        bit_width : 8;
        bit_from : 7;
        bit_to : 0;
        downto : true;
    }

    type (address) {
        base_type : array;
        data_type : bit;
        bit_width : 2;
        bit_from : 1;
        bit_to : 0;
        downto : true;
    }

    cell (regfile_4x8) {
        area : 1520.64;
        interface_timing : true;
        memory () {
            type : ram;
            address_width : 2;
            word_width : 8;
        }

        pin (clk) {
            direction : input;
            clock : true;
            capacitance : 0.0031;
        }

        bus (addr) {
            bus_type : address;
            direction : input;
            capacitance : 0.0024;
            pin (addr[1:0]) {
                timing () {
                    related_pin : "clk";
                    timing_type : setup_rising;
                    rise_constraint (scalar) {
                        values ("0.121");
                    }
                }
            }
        }

        bus (din) {
            bus_type : byte;
            direction : input;
            capacitance : 0.0022;
            memory_write () {
                address : addr;
                clocked_on : clk;
            }
            pin (din[7:0]) {
                timing () {
                    related_pin : "clk";
                    timing_type : setup_rising;
                    rise_constraint (scalar) {
                        values ("0.085");
                    }
                }
            }
        }

        bus (dout) {
            bus_type : byte;
            direction : output;
            memory_read () {
                address : addr;
            }
            pin (dout[7:0]) {
                timing () {
                    related_pin : "clk";
                    timing_type : rising_edge;
                    cell_rise (scalar) {
                        values ("0.412");
                    }
                }
            }
            pin (dout[3]) {
                max_capacitance : 0.05;
            }
        }
    }
}
