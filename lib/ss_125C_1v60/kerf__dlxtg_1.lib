library ("kerf_sky130__ss_125C_1v60__kerf__dlxtg_1") {
    technology("cmos");
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    input_threshold_pct_fall : 50.0000000000;
    input_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 125.0000000000;
    nom_voltage : 1.6000000000;
    default_operating_conditions : "ss_125C_1v60";
    operating_conditions ("ss_125C_1v60") {
        process : 1.0000000000;
        temperature : 125.0000000000;
        voltage : 1.6000000000;
        tree_type : "balanced_tree";
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.6000000000);
    voltage_map("VPWR", 1.6000000000);
    lu_table_template ("kerf_delay_13_13") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
        index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
    }
    lu_table_template ("kerf_constraint_10_10") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
        index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
    }
    lu_table_template ("kerf_constraint_10_12") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
        index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.3750000000, 1.5000000000");
    }
    cell ("kerf__dlxtg_1") {
        area : 13.7632000000;
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("D") {
            capacitance : 0.0015176729;
            direction : input;
            fall_capacitance : 0.0015174706;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015178753;
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                fall_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.1684882070, 0.1857617890, 0.2073531750, 0.2386534290, 0.2682702880, 0.3134609960, 0.3530623430, 0.4206696770, 0.4787924580, 0.5776404220", \
                        "0.1495607130, 0.1668536880, 0.1884723360, 0.2198301950, 0.2495326980, 0.2949706250, 0.3346205640, 0.4023499410, 0.4605836420, 0.5596413760", \
                        "0.1328265130, 0.1501142150, 0.1717680490, 0.2033046830, 0.2331675090, 0.2784417380, 0.3178439320, 0.3851388360, 0.4430574510, 0.5416248950", \
                        "0.1213437360, 0.1386937590, 0.1604162500, 0.1919596940, 0.2214135630, 0.2656337700, 0.3041816670, 0.3696355320, 0.4261635330, 0.5227767950", \
                        "0.1141419250, 0.1315033840, 0.1533776690, 0.1851706750, 0.2147231380, 0.2589291160, 0.2975756280, 0.3620386180, 0.4168729750, 0.5105413340", \
                        "0.1094838280, 0.1262283640, 0.1473544810, 0.1779533490, 0.2063380440, 0.2492008230, 0.2874868700, 0.3531195960, 0.4088392500, 0.5000689370", \
                        "0.1084786160, 0.1247942250, 0.1453287230, 0.1749213950, 0.2022961710, 0.2435935210, 0.2804806590, 0.3440506920, 0.3996203750, 0.4940280940", \
                        "0.1102915430, 0.1257336210, 0.1450990870, 0.1728347500, 0.1985059990, 0.2374491570, 0.2724475710, 0.3330326270, 0.3857387710, 0.4771848070", \
                        "0.1147682360, 0.1293174240, 0.1475156730, 0.1734444560, 0.1975167470, 0.2343121270, 0.2676601920, 0.3259685590, 0.3768393540, 0.4649591090", \
                        "0.1275362610, 0.1403381270, 0.1562752260, 0.1787680560, 0.1998347180, 0.2326306280, 0.2629125470, 0.3170366920, 0.3647528700, 0.4481574360");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0268683299, -0.0427556009, -0.0625639043, -0.0908879577, -0.1169022260, -0.1540834210, -0.1859559860, -0.2389707590, -0.2824445500, -0.3518763430", \
                        "-0.0080127006, -0.0236881896, -0.0436247540, -0.0719679385, -0.0980432555, -0.1353203320, -0.1672733720, -0.2204204650, -0.2640103880, -0.3336097640", \
                        "0.0133210868, -0.0018934359, -0.0210140917, -0.0484982629, -0.0741793541, -0.1112205230, -0.1431330350, -0.1963105000, -0.2399588950, -0.3097190760", \
                        "0.0452443796, 0.0296577231, 0.0111069245, -0.0153011823, -0.0402195503, -0.0766702586, -0.1084076330, -0.1616289530, -0.2054077580, -0.2753894890", \
                        "0.0730902222, 0.0572744486, 0.0388073682, 0.0129532156, -0.0113969837, -0.0472107146, -0.0786709280, -0.1318225290, -0.1757233150, -0.2459975040", \
                        "0.1117871340, 0.0958843165, 0.0774429908, 0.0520524635, 0.0282495645, -0.0067562375, -0.0376491463, -0.0904057948, -0.1343714870, -0.2050565370", \
                        "0.1443865030, 0.1285067640, 0.1101785270, 0.0850217218, 0.0615755970, 0.0270619322, -0.0033912659, -0.0555878839, -0.0994240943, -0.1703450750", \
                        "0.1984341970, 0.1826870140, 0.1646789220, 0.1398891430, 0.1169329380, 0.0831267070, 0.0531987341, 0.0018604861, -0.0414794281, -0.1123512060", \
                        "0.2430319440, 0.2274397370, 0.2097378860, 0.1853799640, 0.1627990060, 0.1295787510, 0.1000439000, 0.0492433051, 0.0063225561, -0.0641904171", \
                        "0.3157695900, 0.3004945900, 0.2833335810, 0.2598675030, 0.2379837210, 0.2056744950, 0.1768518420, 0.1268760520, 0.0844898661, 0.0146898207");
                }
                fall_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.1195016530, -0.1376951800, -0.1602411460, -0.1927566220, -0.2234146450, -0.2690025390, -0.3081389440, -0.3752885540, -0.4327142360, -0.5297138880", \
                        "-0.1028717740, -0.1210663410, -0.1436607750, -0.1763520780, -0.2071133680, -0.2525805920, -0.2916467830, -0.3587024560, -0.4160732090, -0.5130149830", \
                        "-0.0883913278, -0.1065994480, -0.1293243510, -0.1621826840, -0.1927187120, -0.2377893330, -0.2764778990, -0.3429125920, -0.3997667690, -0.4958595680", \
                        "-0.0727572344, -0.0909467310, -0.1136137670, -0.1461152470, -0.1762458050, -0.2208038410, -0.2590038490, -0.3245935000, -0.3807256870, -0.4755930110", \
                        "-0.0604655569, -0.0785981014, -0.1010522640, -0.1331072300, -0.1629294520, -0.2071678940, -0.2450810020, -0.3101447680, -0.3658321070, -0.4599284420", \
                        "-0.0427774011, -0.0608900297, -0.0831080161, -0.1146847450, -0.1441717530, -0.1880437750, -0.2256676250, -0.2901461740, -0.3453585700, -0.4386487470", \
                        "-0.0270855129, -0.0452352588, -0.0673806111, -0.0987342885, -0.1280377740, -0.1716845150, -0.2091419320, -0.2731840310, -0.3280586930, -0.4207965800", \
                        "0.0003300135, -0.0178543675, -0.0400227532, -0.0712543542, -0.1004044030, -0.1438159370, -0.1811191120, -0.2445482490, -0.2989236890, -0.3908616820", \
                        "0.0241126885, 0.0059203003, -0.0163008335, -0.0475250482, -0.0766282149, -0.1199605940, -0.1572249030, -0.2202577210, -0.2742773180, -0.3656271430", \
                        "0.0648655602, 0.0466841657, 0.0243943558, -0.0068482353, -0.0359416737, -0.0792737855, -0.1166166040, -0.1792190230, -0.2327730470, -0.3232940520");
                }
            }
        }
        pin ("GATE") {
            clock : true;
            capacitance : 0.0015175749;
            direction : input;
            fall_capacitance : 0.0015173555;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015177942;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.0900009855;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.1286390350, 0.1376858530, 0.1456402200, 0.1640180030, 0.1803525280, 0.2198648430, 0.2563486640, 0.3482271270, 0.4387280920, 0.6783221360, 0.9177428410, 1.5530814700, 2.1883604800", \
                        "0.1310946690, 0.1401413540, 0.1480958250, 0.1664735960, 0.1828092050, 0.2223249850, 0.2588105590, 0.3506908000, 0.4411913810, 0.6807825160, 0.9202021590, 1.5555395600, 2.1908179300", \
                        "0.1336250820, 0.1426706560, 0.1506248690, 0.1690019960, 0.1853381550, 0.2248556920, 0.2613432540, 0.3532251310, 0.4437253640, 0.6833160040, 0.9227350230, 1.5580712000, 2.1933491300", \
                        "0.1395640080, 0.1486088000, 0.1565619870, 0.1749352560, 0.1912683540, 0.2307869700, 0.2672783910, 0.3591663840, 0.4496691460, 0.6892599140, 0.9286784820, 1.5640138100, 2.1992910900", \
                        "0.1455393460, 0.1545858200, 0.1625366570, 0.1809024520, 0.1972296910, 0.2367446700, 0.2732391440, 0.3651351260, 0.4556420370, 0.6952365400, 0.9346562850, 1.5699925300, 2.2052700000", \
                        "0.1589237420, 0.1679649960, 0.1759085380, 0.1942504800, 0.2105591590, 0.2500572470, 0.2865570770, 0.3784748070, 0.4689961080, 0.7086086720, 0.9480352120, 1.5833778600, 2.2186577000", \
                        "0.1717111690, 0.1807383700, 0.1886688770, 0.2069828710, 0.2232725630, 0.2627538490, 0.2992580930, 0.3911992390, 0.4817388610, 0.7213761020, 0.9608131580, 1.5961669600, 2.2314508800", \
                        "0.1995265980, 0.2085595010, 0.2164859740, 0.2347835530, 0.2510596460, 0.2905287360, 0.3270440120, 0.4190290270, 0.5096052630, 0.7492993310, 0.9887632560, 1.6241462900, 2.2594417500", \
                        "0.2245964210, 0.2339144810, 0.2420391350, 0.2605914690, 0.2769685950, 0.3165321260, 0.3530733510, 0.4450903250, 0.5356917250, 0.7754299340, 1.0149177200, 1.6503283500, 2.2856349700", \
                        "0.2731208910, 0.2831309170, 0.2917745140, 0.3113182870, 0.3283418250, 0.3688720100, 0.4058332470, 0.4980650890, 0.5887001910, 0.8284955360, 1.0680207900, 1.7034807100, 2.3388089000", \
                        "0.3134831770, 0.3241815680, 0.3333376960, 0.3538073040, 0.3714189440, 0.4128526380, 0.4502315350, 0.5430633040, 0.6338559210, 0.8736741970, 1.1132168900, 1.7487063900, 2.3840494500", \
                        "0.3874743980, 0.3998580210, 0.4102553350, 0.4329145580, 0.4518922850, 0.4954286730, 0.5337800700, 0.6273801560, 0.7184274770, 0.9587850900, 1.1983390700, 1.8338454900, 2.4692035700", \
                        "0.4447884970, 0.4588770020, 0.4705774300, 0.4955729570, 0.5159925110, 0.5617375750, 0.6011182720, 0.6956121890, 0.7867790580, 1.0271420300, 1.2671077400, 1.9026331800, 2.5379884200");
                }
                rise_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0303071213, 0.0378171691, 0.0449139795, 0.0630107782, 0.0809118003, 0.1269374450, 0.1726885240, 0.2961323550, 0.4220252660, 0.7605465650, 1.1001162900, 2.0016421600, 2.9031714200", \
                        "0.0303067982, 0.0378199266, 0.0449135069, 0.0630119011, 0.0809152642, 0.1269372680, 0.1726862700, 0.2961331140, 0.4220264820, 0.7605478330, 1.1001164600, 2.0016423900, 2.9031717700", \
                        "0.0303103391, 0.0378147446, 0.0449230382, 0.0630105939, 0.0809152705, 0.1269372050, 0.1726862900, 0.2961328050, 0.4220258240, 0.7605476400, 1.1001164300, 2.0016423600, 2.9031717600", \
                        "0.0303108431, 0.0378327773, 0.0449146521, 0.0630133128, 0.0809185091, 0.1269397590, 0.1726872190, 0.2961329910, 0.4220244730, 0.7605481930, 1.1001163900, 2.0016424800, 2.9031717900", \
                        "0.0302959808, 0.0378347606, 0.0449075402, 0.0630113571, 0.0809186610, 0.1269436600, 0.1726898780, 0.2961313470, 0.4220262470, 0.7605484100, 1.1001160100, 2.0016426400, 2.9031716400", \
                        "0.0302900593, 0.0378157146, 0.0449318930, 0.0630315516, 0.0809389746, 0.1269629100, 0.1727042610, 0.2961367420, 0.4220270070, 0.7605484180, 1.1001163200, 2.0016426100, 2.9031715300", \
                        "0.0303236164, 0.0378638421, 0.0449378179, 0.0630635483, 0.0809740273, 0.1269871440, 0.1727163890, 0.2961428200, 0.4220276560, 0.7605488390, 1.1001160500, 2.0016426000, 2.9031716500", \
                        "0.0305806055, 0.0381228936, 0.0451814681, 0.0632564696, 0.0811325371, 0.1270831110, 0.1727780450, 0.2961607950, 0.4220335020, 0.7605487380, 1.1001162000, 2.0016426000, 2.9031716400", \
                        "0.0319170992, 0.0394290956, 0.0463946700, 0.0641973247, 0.0818542085, 0.1274582850, 0.1729969080, 0.2962212490, 0.4220523440, 0.7605498400, 1.1001165800, 2.0016423700, 2.9031718100", \
                        "0.0349514072, 0.0426022105, 0.0496677191, 0.0675090913, 0.0850734706, 0.1300306610, 0.1748848210, 0.2969869660, 0.4223225870, 0.7605683040, 1.1001175700, 2.0016426100, 2.9031716200", \
                        "0.0380584892, 0.0457742339, 0.0528731300, 0.0706413110, 0.0880764656, 0.1325631940, 0.1770720460, 0.2983264390, 0.4231791950, 0.7607584970, 1.1001309200, 2.0016426300, 2.9031715400", \
                        "0.0454401219, 0.0533891271, 0.0605224317, 0.0780227231, 0.0951186820, 0.1383561730, 0.1816760900, 0.3009657030, 0.4250025740, 0.7616855070, 1.1007452000, 2.0016580100, 2.9031718100", \
                        "0.0525721828, 0.0610335528, 0.0683738029, 0.0857808517, 0.1025161650, 0.1444555170, 0.1865848820, 0.3035709740, 0.4264282150, 0.7624382700, 1.1013206900, 2.0021507400, 2.9032104800");
                }
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.1861741470, 0.1980505490, 0.2081974030, 0.2305265760, 0.2490855710, 0.2894637090, 0.3232025250, 0.4006006620, 0.4717079860, 0.6530473140, 0.8305053940, 1.2877681800, 1.7312598800", \
                        "0.1890644410, 0.2009423000, 0.2110852430, 0.2334221690, 0.2519801430, 0.2923630350, 0.3260996220, 0.4034969450, 0.4746058450, 0.6559619470, 0.8334801670, 1.2909876300, 1.7346990700", \
                        "0.1920197240, 0.2039004200, 0.2140411910, 0.2363799550, 0.2549385300, 0.2953240260, 0.3290652910, 0.4064632420, 0.4775701010, 0.6589466590, 0.8365219420, 1.2942671900, 1.7381963300", \
                        "0.1989073560, 0.2107816010, 0.2209268720, 0.2432605130, 0.2618224080, 0.3022134870, 0.3359588430, 0.4133614840, 0.4844714480, 0.6658890090, 0.8435937950, 1.3018781400, 1.7463043700", \
                        "0.2058169760, 0.2176907510, 0.2278286010, 0.2501583000, 0.2687186560, 0.3091161310, 0.3428681120, 0.4202798370, 0.4913942800, 0.6728525060, 0.8506812240, 1.3094885300, 1.7544035100", \
                        "0.2216168220, 0.2334787360, 0.2436060910, 0.2659151600, 0.2844682990, 0.3248786500, 0.3586494380, 0.4360918170, 0.5072220990, 0.6887704900, 0.8668625800, 1.3268231000, 1.7728428800", \
                        "0.2370830080, 0.2489331980, 0.2590473210, 0.2813313500, 0.2998756210, 0.3402965100, 0.3740881810, 0.4515663650, 0.5227160950, 0.7043468600, 0.8826746720, 1.3437179800, 1.7908090200", \
                        "0.2714615120, 0.2832749770, 0.2933636740, 0.3155947980, 0.3341208710, 0.3745615600, 0.4083970740, 0.4859571590, 0.5571530470, 0.7389415960, 0.9177212300, 1.3810125200, 1.8304518600", \
                        "0.3034799140, 0.3152764780, 0.3253466440, 0.3475524980, 0.3660694150, 0.4065319660, 0.4404023770, 0.5180308520, 0.5892670330, 0.7711734240, 0.9502997420, 1.4155341900, 1.8671627900", \
                        "0.3671485000, 0.3794052800, 0.3898111670, 0.4125668180, 0.4313535460, 0.4721610130, 0.5061943370, 0.5840242110, 0.6553490310, 0.8374288880, 1.0170794900, 1.4858846800, 1.9420527900", \
                        "0.4203726790, 0.4330745970, 0.4438390480, 0.4673573460, 0.4867623980, 0.5287443730, 0.5634642510, 0.6419719120, 0.7134966430, 0.8957262900, 1.0756607600, 1.5470507900, 2.0071077500", \
                        "0.5215668540, 0.5351959750, 0.5467147830, 0.5717602250, 0.5922988980, 0.6364030250, 0.6724819080, 0.7532409960, 0.8259766030, 1.0094601300, 1.1897229700, 1.6645847900, 2.1313947100", \
                        "0.6050645140, 0.6195341940, 0.6317351630, 0.6581669190, 0.6797204310, 0.7257361160, 0.7630320480, 0.8456162080, 0.9192254380, 1.1036249000, 1.2847113100, 1.7612925900, 2.2324015600");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0434439061, 0.0511396951, 0.0579142219, 0.0736172149, 0.0875401092, 0.1202584510, 0.1508983480, 0.2319534590, 0.3157389250, 0.5477044970, 0.7855659190, 1.4234261600, 2.0629185100", \
                        "0.0434444024, 0.0511395711, 0.0579141332, 0.0736269488, 0.0875384489, 0.1202599410, 0.1508910250, 0.2319494270, 0.3157378770, 0.5477017720, 0.7855631430, 1.4234253700, 2.0629185200", \
                        "0.0434438969, 0.0511399049, 0.0579141800, 0.0736213155, 0.0875363995, 0.1202555240, 0.1508922320, 0.2319505070, 0.3157367550, 0.5477006370, 0.7855614830, 1.4234243400, 2.0629182300", \
                        "0.0434431387, 0.0511442319, 0.0579132518, 0.0736323508, 0.0875432545, 0.1202595580, 0.1508942190, 0.2319508420, 0.3157367950, 0.5476985900, 0.7855570830, 1.4234220700, 2.0629177600", \
                        "0.0434448579, 0.0511415133, 0.0579242659, 0.0736414130, 0.0875597770, 0.1202721000, 0.1509011730, 0.2319534820, 0.3157372490, 0.5476956670, 0.7855527870, 1.4234199500, 2.0629171400", \
                        "0.0434450957, 0.0511461289, 0.0579279065, 0.0736732787, 0.0876054008, 0.1203184620, 0.1509347030, 0.2319679710, 0.3157436580, 0.5476903770, 0.7855441520, 1.4234160900, 2.0629162200", \
                        "0.0434518488, 0.0511590762, 0.0579620449, 0.0737220962, 0.0876621891, 0.1203783090, 0.1509802090, 0.2319868270, 0.3157521700, 0.5476878770, 0.7855364690, 1.4234124100, 2.0629155500", \
                        "0.0434806904, 0.0512271101, 0.0580514371, 0.0738596934, 0.0878203821, 0.1205243780, 0.1510994260, 0.2320404450, 0.3157762660, 0.5476851810, 0.7855228880, 1.4234050800, 2.0629134700", \
                        "0.0436941456, 0.0514387916, 0.0582649330, 0.0740744786, 0.0880312284, 0.1207058810, 0.1512394120, 0.2321089190, 0.3158105050, 0.5476888040, 0.7855157510, 1.4233987800, 2.0629123100", \
                        "0.0463178371, 0.0541118856, 0.0608859172, 0.0764031105, 0.0900452549, 0.1220854590, 0.1522364550, 0.2326110720, 0.3160993760, 0.5477699860, 0.7855320220, 1.4233916500, 2.0629100200", \
                        "0.0486607377, 0.0566796316, 0.0636524534, 0.0795601331, 0.0934389090, 0.1254827490, 0.1552435370, 0.2344902130, 0.3172254820, 0.5481166950, 0.7856503810, 1.4233958800, 2.0629094900", \
                        "0.0535398112, 0.0620080882, 0.0693179532, 0.0857770423, 0.0999642560, 0.1321963640, 0.1619066090, 0.2404718970, 0.3223601210, 0.5509266240, 0.7871312960, 1.4235405500, 2.0629217300", \
                        "0.0580829744, 0.0669517478, 0.0745343620, 0.0914386977, 0.1058868370, 0.1382511930, 0.1678002700, 0.2454294800, 0.3264382570, 0.5539694110, 0.7892350900, 1.4245756400, 2.0631499100");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.1820515420, 0.1910888230, 0.1990259480, 0.2173443420, 0.2336223930, 0.2730545990, 0.3095222840, 0.4014312020, 0.4919706080, 0.7316310600, 0.9710921960, 1.6064783300, 2.2417759500", \
                        "0.1844776040, 0.1935149600, 0.2014518600, 0.2197705330, 0.2360490720, 0.2754805520, 0.3119514330, 0.4038616900, 0.4944000030, 0.7340615650, 0.9735207580, 1.6089064800, 2.2442041100", \
                        "0.1869846200, 0.1960204380, 0.2039591910, 0.2222780110, 0.2385559100, 0.2779877310, 0.3144588890, 0.4063671280, 0.4969058510, 0.7365677010, 0.9760267850, 1.6114121500, 2.2467099400", \
                        "0.1929530870, 0.2019904810, 0.2099274010, 0.2282456470, 0.2445238820, 0.2839558350, 0.3204269750, 0.4123353240, 0.5028750280, 0.7425349880, 0.9819942120, 1.6173795200, 2.2526771100", \
                        "0.1990935980, 0.2081284710, 0.2160662470, 0.2343851870, 0.2506634670, 0.2900950140, 0.3265652960, 0.4184741370, 0.5090126510, 0.7486728150, 0.9881317720, 1.6235173800, 2.2588151900", \
                        "0.2135171440, 0.2225524230, 0.2304902520, 0.2488099370, 0.2650891810, 0.3045207980, 0.3409908830, 0.4328981050, 0.5234353220, 0.7630957340, 1.0025540700, 1.6379394700, 2.2732380000", \
                        "0.2272504900, 0.2362878210, 0.2442259540, 0.2625470260, 0.2788262160, 0.3182605480, 0.3547283800, 0.4466338020, 0.5371701540, 0.7768286370, 1.0162864000, 1.6516721900, 2.2869708800", \
                        "0.2537657050, 0.2628031380, 0.2707414530, 0.2890648100, 0.3053484670, 0.3447843490, 0.3812531670, 0.4731517230, 0.5636852870, 0.8033412730, 1.0427990400, 1.6781855000, 2.3134849800", \
                        "0.2752791050, 0.2843158270, 0.2922551880, 0.3105812250, 0.3268666990, 0.3663059410, 0.4027737400, 0.4946696760, 0.5852016680, 0.8248559390, 1.0643126100, 1.6996989400, 2.3349988800", \
                        "0.3148368390, 0.3238763780, 0.3318161210, 0.3501450580, 0.3664334870, 0.4058754320, 0.4423404100, 0.5342318090, 0.6247612860, 0.8644111620, 1.1038660800, 1.7392513900, 2.3745518700", \
                        "0.3461077130, 0.3551491490, 0.3630908130, 0.3814228360, 0.3977121190, 0.4371602340, 0.4736327010, 0.5655226310, 0.6560469350, 0.8956936050, 1.1351474000, 1.7705316800, 2.4058321500", \
                        "0.4009000510, 0.4099427590, 0.4178866230, 0.4362235470, 0.4525140690, 0.4919668320, 0.5284482110, 0.6203452060, 0.7108703450, 0.9505111510, 1.1899626500, 1.8253449900, 2.4606453100", \
                        "0.4415257290, 0.4505698260, 0.4585131060, 0.4768507820, 0.4931417100, 0.5325959180, 0.5690854720, 0.6609883020, 0.7515144280, 0.9911567360, 1.2306079800, 1.8659875000, 2.5012874900");
                }
                rise_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0302949234, 0.0378716207, 0.0449427618, 0.0630618146, 0.0809836226, 0.1270063070, 0.1727412300, 0.2961532450, 0.4220338560, 0.7605486570, 1.1001170200, 2.0016425000, 2.9031710600", \
                        "0.0302977210, 0.0378722753, 0.0449473031, 0.0630734324, 0.0809898657, 0.1270056260, 0.1727402820, 0.2961564730, 0.4220331220, 0.7605480010, 1.1001159500, 2.0016423000, 2.9031712900", \
                        "0.0303002521, 0.0378669510, 0.0449457885, 0.0630724740, 0.0809833514, 0.1270064460, 0.1727411610, 0.2961556900, 0.4220331240, 0.7605482940, 1.1001162400, 2.0016424200, 2.9031711500", \
                        "0.0303229069, 0.0378769292, 0.0449417457, 0.0630689847, 0.0809829791, 0.1270063550, 0.1727412250, 0.2961535730, 0.4220330190, 0.7605477020, 1.1001159900, 2.0016421600, 2.9031709800", \
                        "0.0303405327, 0.0378448145, 0.0449615199, 0.0630693213, 0.0809830004, 0.1270062410, 0.1727407560, 0.2961551210, 0.4220321760, 0.7605487950, 1.1001160200, 2.0016419500, 2.9031711300", \
                        "0.0303396524, 0.0378427834, 0.0449461028, 0.0630590887, 0.0809820247, 0.1270047280, 0.1727366480, 0.2961556140, 0.4220337400, 0.7605487280, 1.1001158600, 2.0016424800, 2.9031713300", \
                        "0.0303233215, 0.0378436239, 0.0449550108, 0.0630690692, 0.0809787114, 0.1270043830, 0.1727370220, 0.2961556150, 0.4220334970, 0.7605481630, 1.1001162600, 2.0016423600, 2.9031710600", \
                        "0.0303277448, 0.0378636495, 0.0449617722, 0.0630716178, 0.0809832517, 0.1270023590, 0.1727365650, 0.2961542590, 0.4220337590, 0.7605485490, 1.1001164900, 2.0016423600, 2.9031710600", \
                        "0.0303271974, 0.0378724439, 0.0449627036, 0.0630686980, 0.0809805023, 0.1270021780, 0.1727386830, 0.2961554090, 0.4220338620, 0.7605482830, 1.1001162500, 2.0016422300, 2.9031713800", \
                        "0.0303196953, 0.0378783709, 0.0449738208, 0.0630614019, 0.0809806022, 0.1269923880, 0.1727298500, 0.2961483910, 0.4220323560, 0.7605490170, 1.1001159100, 2.0016426100, 2.9031715500", \
                        "0.0303213974, 0.0378842876, 0.0449694056, 0.0630641775, 0.0809820426, 0.1269987560, 0.1727355300, 0.2961532270, 0.4220281840, 0.7605461680, 1.1001160200, 2.0016426000, 2.9031716300", \
                        "0.0303668246, 0.0378773023, 0.0449856419, 0.0630797831, 0.0809928585, 0.1270064960, 0.1727405150, 0.2961646180, 0.4220343240, 0.7605446470, 1.1001127900, 2.0016420100, 2.9031717600", \
                        "0.0303663613, 0.0379112959, 0.0450114160, 0.0630937585, 0.0809972533, 0.1270130010, 0.1727489100, 0.2961728980, 0.4220386930, 0.7605458670, 1.1001131700, 2.0016399400, 2.9031694700");
                }
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.2340676530, 0.2459767360, 0.2561391240, 0.2785181110, 0.2971012660, 0.3374907390, 0.3712148270, 0.4485665550, 0.5196565790, 0.7014454630, 0.8808343160, 1.3482705900, 1.8027019200", \
                        "0.2365604980, 0.2484692560, 0.2586337310, 0.2810143060, 0.2995956830, 0.3399853750, 0.3737081770, 0.4510618730, 0.5221530450, 0.7039450690, 0.8833539600, 1.3509795600, 1.8056552200", \
                        "0.2391041790, 0.2510089430, 0.2611755750, 0.2835540270, 0.3021369070, 0.3425266360, 0.3762487870, 0.4536032770, 0.5246930700, 0.7064891810, 0.8859209800, 1.3537309500, 1.8086510200", \
                        "0.2450597190, 0.2569649840, 0.2671286400, 0.2895078650, 0.3080898620, 0.3484801950, 0.3822023730, 0.4595574640, 0.5306467570, 0.7124517870, 0.8919347590, 1.3601558400, 1.8156281600", \
                        "0.2511071210, 0.2630132140, 0.2731742670, 0.2955528120, 0.3141339350, 0.3545236590, 0.3882466090, 0.4656025200, 0.5366919400, 0.7185044390, 0.8980362840, 1.3666499600, 1.8226647800", \
                        "0.2652576370, 0.2771584540, 0.2873189660, 0.3096917770, 0.3282707880, 0.3686631000, 0.4023877180, 0.4797468850, 0.5508383600, 0.7326638080, 0.9122925470, 1.3817566900, 1.8389811700", \
                        "0.2790380950, 0.2909359580, 0.3010972830, 0.3234640060, 0.3420421260, 0.3824358840, 0.4161636800, 0.4935274520, 0.5646199410, 0.7464555000, 0.9261667890, 1.3964069800, 1.8547903600", \
                        "0.3063121150, 0.3182064530, 0.3283611220, 0.3507170930, 0.3692891910, 0.4096860950, 0.4434229770, 0.5207997190, 0.5918961410, 0.7737532500, 0.9536028130, 1.4253749400, 1.8862327000", \
                        "0.3289822610, 0.3408702700, 0.3510178660, 0.3733649100, 0.3919345170, 0.4323349440, 0.4660784920, 0.5434670060, 0.6145699290, 0.7964374900, 0.9763802600, 1.4493776500, 1.9124355500", \
                        "0.3710432700, 0.3829500230, 0.3931148030, 0.4155004260, 0.4340921470, 0.4745310550, 0.5083003260, 0.5857222940, 0.6568394140, 0.8387251920, 1.0187782100, 1.4937195400, 1.9609108300", \
                        "0.4046804610, 0.4165828710, 0.4267427470, 0.4491076120, 0.4676904760, 0.5081584110, 0.5419659410, 0.6194635520, 0.6906087580, 0.8725149650, 1.0526111400, 1.5286839600, 1.9989123600", \
                        "0.4654250750, 0.4773272320, 0.4874838960, 0.5098375780, 0.5284146930, 0.5689094520, 0.6027742390, 0.6803452830, 0.7515291070, 0.9334818400, 1.1136227300, 1.5908086600, 2.0651677800", \
                        "0.5126897900, 0.5246143550, 0.5347784490, 0.5571517780, 0.5757393640, 0.6162747610, 0.6501941050, 0.7278503050, 0.7990716610, 0.9810519230, 1.1611923200, 1.6387076800, 2.1149078900");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0434229840, 0.0510961777, 0.0578512104, 0.0735327372, 0.0874320994, 0.1201550110, 0.1508059510, 0.2319053460, 0.3157144220, 0.5476646930, 0.7854995920, 1.4233921900, 2.0629107500", \
                        "0.0434295569, 0.0510967388, 0.0578492885, 0.0735332380, 0.0874291575, 0.1201499800, 0.1508046000, 0.2319098720, 0.3157142700, 0.5476650080, 0.7854986030, 1.4233915800, 2.0629103700", \
                        "0.0434233871, 0.0510963197, 0.0578559429, 0.0735332687, 0.0874252309, 0.1201498260, 0.1508084380, 0.2319099830, 0.3157148500, 0.5476653500, 0.7854992740, 1.4233911100, 2.0629102800", \
                        "0.0434254100, 0.0510969772, 0.0578472870, 0.0735327554, 0.0874330927, 0.1201499630, 0.1508079720, 0.2319095600, 0.3157153230, 0.5476644400, 0.7854974130, 1.4233900200, 2.0629101800", \
                        "0.0434291539, 0.0510963477, 0.0578496914, 0.0735357629, 0.0874349528, 0.1201563390, 0.1508107530, 0.2319103590, 0.3157159310, 0.5476641480, 0.7854957800, 1.4233884800, 2.0629099700", \
                        "0.0434221886, 0.0510964948, 0.0578548169, 0.0735358807, 0.0874386884, 0.1201613560, 0.1508110230, 0.2319109550, 0.3157162370, 0.5476626240, 0.7854933400, 1.4233862500, 2.0629091600", \
                        "0.0434214808, 0.0510995601, 0.0578537942, 0.0735394212, 0.0874436720, 0.1201667930, 0.1508153340, 0.2319114040, 0.3157152730, 0.5476629710, 0.7854906140, 1.4233845900, 2.0629087200", \
                        "0.0434258009, 0.0510960980, 0.0578541973, 0.0735524101, 0.0874574033, 0.1201799980, 0.1508259690, 0.2319151760, 0.3157164610, 0.5476611300, 0.7854871210, 1.4233807300, 2.0629076400", \
                        "0.0434309735, 0.0511075221, 0.0578735782, 0.0735741483, 0.0874759384, 0.1202003950, 0.1508384230, 0.2319199190, 0.3157186760, 0.5476613540, 0.7854844920, 1.4233774800, 2.0629067800", \
                        "0.0436080875, 0.0513095427, 0.0580776629, 0.0737817583, 0.0876886657, 0.1203518450, 0.1509498940, 0.2319741430, 0.3157485400, 0.5476693650, 0.7854844420, 1.4233734400, 2.0629053400", \
                        "0.0436491821, 0.0513336908, 0.0581105249, 0.0738236696, 0.0877550116, 0.1204661540, 0.1510943470, 0.2321016980, 0.3158444270, 0.5477041860, 0.7854960350, 1.4233718800, 2.0629046500", \
                        "0.0438197261, 0.0515127912, 0.0582791734, 0.0739871115, 0.0879098143, 0.1206444820, 0.1512641640, 0.2322391060, 0.3159437520, 0.5477699380, 0.7855388750, 1.4233866800, 2.0629050400", \
                        "0.0441124630, 0.0518025968, 0.0585733089, 0.0742470779, 0.0881544471, 0.1208679520, 0.1514746890, 0.2324086880, 0.3160565010, 0.5478004730, 0.7855560560, 1.4233929800, 2.0629204500");
                }
            }
        }
    }
}
