library ("kerf_sky130__ss_125C_1v60__kerf__dfnnand_1") {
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
    cell ("kerf__dfnnand_1") {
        area : 65.0624000000;
        ff ("IQ","IQ_N") {
            clocked_on : "!CLK_N";
            next_state : "D";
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
        pin ("CLK_N") {
            clock : true;
            capacitance : 0.0036378347;
            direction : input;
            fall_capacitance : 0.0036143414;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0036613279;
        }
        pin ("D") {
            capacitance : 0.0036527257;
            direction : input;
            fall_capacitance : 0.0036519939;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0036534575;
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0601184007, -0.0458842157, -0.0284385880, -0.0062395204, 0.0096541969, 0.0287390904, 0.0444177165, 0.0696918576, 0.0900913923, 0.1215593480", \
                        "-0.0759889810, -0.0617181433, -0.0442902476, -0.0221153522, -0.0062077423, 0.0128671015, 0.0285261793, 0.0537583956, 0.0739987674, 0.1053601470", \
                        "-0.0985827058, -0.0843225869, -0.0669052180, -0.0447438879, -0.0288627258, -0.0098035803, 0.0058297755, 0.0309988440, 0.0510535909, 0.0822674608", \
                        "-0.1338458290, -0.1196342030, -0.1022277530, -0.0800912933, -0.0642477970, -0.0452167717, -0.0296224218, -0.0045485524, 0.0153968687, 0.0462492370", \
                        "-0.1680664500, -0.1539153550, -0.1365522140, -0.1144706140, -0.0986788562, -0.0796982742, -0.0641573699, -0.0391933903, -0.0193437242, 0.0111634588", \
                        "-0.2186155700, -0.2045609070, -0.1872831120, -0.1653663150, -0.1496881850, -0.1308543270, -0.1154426810, -0.0907104584, -0.0710505858, -0.0410613596", \
                        "-0.2621297500, -0.2481671930, -0.2309755770, -0.2091897760, -0.1936074950, -0.1749004330, -0.1596025080, -0.1350795190, -0.1156035440, -0.0860279006", \
                        "-0.3365633590, -0.3227208280, -0.3057025580, -0.2841631100, -0.2687206370, -0.2502300970, -0.2351238330, -0.2109525160, -0.1917465530, -0.1628413710", \
                        "-0.4003342970, -0.3866617890, -0.3697239090, -0.3484021470, -0.3330767720, -0.3147936470, -0.2998148020, -0.2759435150, -0.2569775960, -0.2284730480", \
                        "-0.5091284360, -0.4956785590, -0.4790877930, -0.4580793780, -0.4428982540, -0.4248566510, -0.4101733180, -0.3867788700, -0.3681902870, -0.3402982540");
                }
                fall_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0051773687, 0.0125487358, 0.0357879858, 0.0685246229, 0.0963925631, 0.1352145760, 0.1682702580, 0.2237971310, 0.2701981500, 0.3464977050", \
                        "-0.0210414865, -0.0032736095, 0.0199505258, 0.0526868085, 0.0805584004, 0.1193731460, 0.1524363280, 0.2079482480, 0.2543340770, 0.3306457190", \
                        "-0.0436097832, -0.0258403810, -0.0026057522, 0.0301244034, 0.0579936530, 0.0968017205, 0.1298602750, 0.1853633140, 0.2317433190, 0.3080450870", \
                        "-0.0789614113, -0.0612138922, -0.0379555079, -0.0052253918, 0.0226416697, 0.0614454551, 0.0944990441, 0.1499945950, 0.1963677260, 0.2726551780", \
                        "-0.1133563960, -0.0956199956, -0.0723528458, -0.0396150086, -0.0117532744, 0.0270433924, 0.0600888766, 0.1155699860, 0.1619296740, 0.2381880650", \
                        "-0.1642255890, -0.1465161110, -0.1232492780, -0.0905028903, -0.0626590419, -0.0238861979, 0.0091334965, 0.0645720018, 0.1108862430, 0.1870717490", \
                        "-0.2080031560, -0.1903184360, -0.1670589110, -0.1343209370, -0.1064919050, -0.0677473554, -0.0347531815, 0.0206318223, 0.0669088086, 0.1430385690", \
                        "-0.2828663020, -0.2651909450, -0.2419570220, -0.2092504260, -0.1814572910, -0.1427699670, -0.1098264540, -0.0545105934, -0.0082967559, 0.0677338448", \
                        "-0.3470005880, -0.3293436600, -0.3061331370, -0.2734999120, -0.2457230790, -0.2070685370, -0.1742314300, -0.1189320910, -0.0727671297, 0.0031852482", \
                        "-0.4565118090, -0.4388344140, -0.4157239080, -0.3830859180, -0.3554256340, -0.3168643820, -0.2840007460, -0.2289528530, -0.1828800450, -0.1069803280");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0709242311, 0.0566859153, 0.0392528812, 0.0178412530, 0.0031812589, -0.0153464829, -0.0303921072, -0.0540685732, -0.0723146007, -0.0985597164", \
                        "0.0865296471, 0.0723182925, 0.0548719724, 0.0334588674, 0.0187898786, 0.0002315572, -0.0148286841, -0.0385441955, -0.0568120948, -0.0831291807", \
                        "0.1087539470, 0.0945749831, 0.0771306076, 0.0557133548, 0.0410299130, 0.0224654490, 0.0073938893, -0.0163572527, -0.0346528825, -0.0610510048", \
                        "0.1435156620, 0.1293819960, 0.1119524340, 0.0905264732, 0.0758252517, 0.0572574878, 0.0421731184, 0.0183751500, 0.0000656497, -0.0264487316", \
                        "0.1773095280, 0.1632120990, 0.1458374760, 0.1244346220, 0.1097365010, 0.0911983585, 0.0761255572, 0.0523275398, 0.0340943363, 0.0074967579", \
                        "0.2274047230, 0.2134377020, 0.1961179980, 0.1747315110, 0.1600019730, 0.1415996480, 0.1266194310, 0.1032389280, 0.0850269163, 0.0583890277", \
                        "0.2706995640, 0.2567990650, 0.2396371240, 0.2183412790, 0.2036062420, 0.1852656520, 0.1704466620, 0.1471855780, 0.1290026450, 0.1023521480", \
                        "0.3447107500, 0.3310135060, 0.3140335010, 0.2929713650, 0.2783447200, 0.2601976680, 0.2455183280, 0.2224041910, 0.2042908570, 0.1776629550", \
                        "0.4082234280, 0.3947038410, 0.3779240970, 0.3570427150, 0.3424741040, 0.3244904530, 0.3099249350, 0.2869486280, 0.2689088780, 0.2423345710", \
                        "0.5168390810, 0.5034879730, 0.4870252730, 0.4664393390, 0.4519844290, 0.4342795830, 0.4199074940, 0.3971681890, 0.3792784100, 0.3528290240");
                }
                fall_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0165135428, -0.0012492191, -0.0245269717, -0.0572826032, -0.0851016482, -0.1237602350, -0.1566630670, -0.2119065880, -0.2579902000, -0.3336862630", \
                        "0.0320818791, 0.0143366316, -0.0089294383, -0.0416873475, -0.0695209381, -0.1081632810, -0.1410958350, -0.1963098870, -0.2423991110, -0.3181270710", \
                        "0.0542951115, 0.0365775637, 0.0132979297, -0.0194537606, -0.0472864986, -0.0859288010, -0.1188581310, -0.1740731970, -0.2201643920, -0.2959000650", \
                        "0.0891311909, 0.0714034411, 0.0481143617, 0.0153695793, -0.0124576587, -0.0510989946, -0.0840271710, -0.1392432370, -0.1853393970, -0.2610872010", \
                        "0.1230759340, 0.1054070850, 0.0821206691, 0.0493518193, 0.0215618234, -0.0170704595, -0.0499913713, -0.1051976970, -0.1512891810, -0.2270357580", \
                        "0.1735215270, 0.1558437000, 0.1325922550, 0.0998590901, 0.0720725501, 0.0334738479, 0.0005841728, -0.0545746539, -0.1006293290, -0.1763284510", \
                        "0.2169963770, 0.1993953330, 0.1761352340, 0.1434231160, 0.1156616990, 0.0770938491, 0.0442044239, -0.0108808888, -0.0569012617, -0.1325569030", \
                        "0.2915321220, 0.2738920460, 0.2506663220, 0.2179987520, 0.1902467390, 0.1517739580, 0.1189669580, 0.0639328491, 0.0179713632, -0.0576081894", \
                        "0.3554344250, 0.3378271150, 0.3145533200, 0.2819975990, 0.2543013020, 0.2158645130, 0.1830853420, 0.1281427190, 0.0822342855, 0.0067200606", \
                        "0.4646571770, 0.4470562820, 0.4238923190, 0.3913663140, 0.3637671960, 0.3253875880, 0.2927094460, 0.2378654630, 0.1920262680, 0.1166312630");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.1127207091;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.3405294140, 0.3460860890, 0.3515510740, 0.3656971200, 0.3794939170, 0.4152008880, 0.4502251640, 0.5419433670, 0.6329585850, 0.8733760330, 1.1132283400, 1.7489849300, 2.3845059000", \
                        "0.3429980870, 0.3485555490, 0.3540209060, 0.3681663480, 0.3819631710, 0.4176685360, 0.4526883510, 0.5444019730, 0.6354172250, 0.8758360040, 1.1156891300, 1.7514446200, 2.3869640000", \
                        "0.3455784120, 0.3511365690, 0.3565996850, 0.3707444390, 0.3845391680, 0.4202477900, 0.4552669790, 0.5469772670, 0.6379916510, 0.8784140960, 1.1182696700, 1.7540250300, 2.3895434600", \
                        "0.3518530900, 0.3574050660, 0.3628713320, 0.3770164800, 0.3908117160, 0.4265127440, 0.4615271610, 0.5532341350, 0.6442490260, 0.8846786130, 1.1245408000, 1.7602989300, 2.3958148300", \
                        "0.3584330850, 0.3639942620, 0.3694515790, 0.3835967000, 0.3973893600, 0.4330911720, 0.4681048910, 0.5598060770, 0.6508199070, 0.8912574430, 1.1311234500, 1.7668846600, 2.4023964500", \
                        "0.3747411400, 0.3802994960, 0.3857603860, 0.3999098630, 0.4137066250, 0.4494075330, 0.4844185760, 0.5761122480, 0.6671246460, 0.9075748880, 1.1474522000, 1.7832167500, 2.4187229100", \
                        "0.3914575450, 0.3970104610, 0.4024781990, 0.4166251040, 0.4304232420, 0.4661228950, 0.5011365480, 0.5928301460, 0.6838430650, 0.9243068750, 1.1641963700, 1.7999731200, 2.4354786500", \
                        "0.4292734750, 0.4348318160, 0.4402928280, 0.4544454450, 0.4682476920, 0.5039515820, 0.5389649750, 0.6306593740, 0.7216745080, 0.9621595280, 1.2020735200, 1.8378791600, 2.4733854700", \
                        "0.4642664130, 0.4698273160, 0.4752854430, 0.4894395790, 0.5032385040, 0.5389463120, 0.5739610390, 0.6656557860, 0.7566718780, 0.9971697650, 1.2371020700, 1.8729370000, 2.5084489900", \
                        "0.5317705330, 0.5373330210, 0.5427923290, 0.5569423620, 0.5707468680, 0.6064516400, 0.6414652200, 0.7331601160, 0.8241767610, 1.0646869500, 1.3046458100, 1.9405380100, 2.5760717300", \
                        "0.5881732990, 0.5937412290, 0.5991972360, 0.6133535070, 0.6271532870, 0.6628578820, 0.6978695370, 0.7895634700, 0.8805793780, 1.1210930100, 1.3610638400, 1.9969980900, 2.6325566900", \
                        "0.6960417270, 0.7015992630, 0.7070640410, 0.7212125990, 0.7350125110, 0.7707138520, 0.8057230060, 0.8974153570, 0.9884300450, 1.2289445100, 1.4689240000, 2.1049104600, 2.7405177100", \
                        "0.7862135630, 0.7917686880, 0.7972339810, 0.8113787310, 0.8251787640, 0.8608760690, 0.8958864100, 0.9875768290, 1.0785912000, 1.3191042100, 1.5590846100, 2.1950909800, 2.8307286700");
                }
                rise_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0623639568, 0.0690814607, 0.0759114680, 0.0944473648, 0.1135537510, 0.1617823040, 0.2048310100, 0.3110874700, 0.4127212380, 0.6741032780, 0.9294441460, 1.5932895100, 2.2468572000", \
                        "0.0623540345, 0.0690826198, 0.0758973716, 0.0944356223, 0.1135430880, 0.1617777360, 0.2048283920, 0.3110862920, 0.4127224360, 0.6741035830, 0.9294439710, 1.5932885800, 2.2468571100", \
                        "0.0623457656, 0.0690599898, 0.0758977718, 0.0944277668, 0.1135449970, 0.1617742980, 0.2048265090, 0.3110865880, 0.4127220190, 0.6741034540, 0.9294441810, 1.5932897100, 2.2468571800", \
                        "0.0623292605, 0.0690600563, 0.0758856498, 0.0944220877, 0.1135360230, 0.1617706540, 0.2048235500, 0.3110863690, 0.4127225600, 0.6741035080, 0.9294444810, 1.5932903200, 2.2468571100", \
                        "0.0623211203, 0.0690534772, 0.0758798934, 0.0944180559, 0.1135346330, 0.1617688440, 0.2048231380, 0.3110863110, 0.4127220270, 0.6741026040, 0.9294446930, 1.5932903500, 2.2468573800", \
                        "0.0623181956, 0.0690521295, 0.0758662309, 0.0944165642, 0.1135320840, 0.1617675510, 0.2048228070, 0.3110862360, 0.4127213850, 0.6741038210, 0.9294444610, 1.5932899600, 2.2468576000", \
                        "0.0623198670, 0.0690487720, 0.0758704945, 0.0944147804, 0.1135244860, 0.1617708420, 0.2048220610, 0.3110862610, 0.4127223620, 0.6741038530, 0.9294444680, 1.5932893800, 2.2468587100", \
                        "0.0623126514, 0.0690447527, 0.0758604421, 0.0944099511, 0.1135246590, 0.1617662790, 0.2048217000, 0.3110855520, 0.4127224410, 0.6741036980, 0.9294447080, 1.5932900000, 2.2468580900", \
                        "0.0623140523, 0.0690468209, 0.0758682628, 0.0944105512, 0.1135242570, 0.1617660320, 0.2048211760, 0.3110859510, 0.4127225910, 0.6741038560, 0.9294445400, 1.5932909000, 2.2468578000", \
                        "0.0623062728, 0.0690353950, 0.0758593178, 0.0944059607, 0.1135195830, 0.1617658070, 0.2048220700, 0.3110865330, 0.4127239000, 0.6741033950, 0.9294445480, 1.5932900300, 2.2468582500", \
                        "0.0622924784, 0.0690295284, 0.0758445747, 0.0944031236, 0.1135201740, 0.1617652110, 0.2048225300, 0.3110879150, 0.4127232260, 0.6741029330, 0.9294446820, 1.5932904500, 2.2468575600", \
                        "0.0622826160, 0.0690121751, 0.0758410586, 0.0943936226, 0.1135138300, 0.1617641970, 0.2048235810, 0.3110893790, 0.4127263730, 0.6741033240, 0.9294445020, 1.5932905200, 2.2468580400", \
                        "0.0622662057, 0.0689910054, 0.0758302921, 0.0943839610, 0.1135074440, 0.1617632980, 0.2048234750, 0.3110915140, 0.4127266200, 0.6741041610, 0.9294453000, 1.5932903200, 2.2468578000");
                }
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.3910683040, 0.3945203110, 0.3978665680, 0.4063804870, 0.4145367750, 0.4352646340, 0.4553562680, 0.5077739490, 0.5598813230, 0.6979404010, 0.8357812080, 1.2008849100, 1.5651148100", \
                        "0.3935444310, 0.3969958870, 0.4003419750, 0.4088567500, 0.4170130180, 0.4377401480, 0.4578312560, 0.5102431380, 0.5623426330, 0.7003899030, 0.8382250140, 1.2033347800, 1.5675778400", \
                        "0.3961445490, 0.3995955310, 0.4029396820, 0.4114549840, 0.4196111970, 0.4403391700, 0.4604306280, 0.5128357900, 0.5649291800, 0.7029646060, 0.8407968990, 1.2059126600, 1.5701698000", \
                        "0.4024575110, 0.4059083190, 0.4092552060, 0.4177692020, 0.4259264940, 0.4466559370, 0.4667461780, 0.5191403930, 0.5712157070, 0.7092278900, 0.8470533020, 1.2121822300, 1.5764712300", \
                        "0.4090596130, 0.4125104110, 0.4158586000, 0.4243730540, 0.4325288320, 0.4532592980, 0.4733489660, 0.5257344960, 0.5777958510, 0.7157793130, 0.8535956900, 1.2187341900, 1.5830545200", \
                        "0.4253819080, 0.4288340300, 0.4321808930, 0.4406976410, 0.4488552470, 0.4695871990, 0.4896787770, 0.5420467110, 0.5940791280, 0.7320015120, 0.8697934260, 1.2349449000, 1.5993269100", \
                        "0.4421523810, 0.4456052920, 0.4489529380, 0.4574708780, 0.4656297770, 0.4863680340, 0.5064619430, 0.5588218540, 0.6108325820, 0.7487022090, 0.8864720660, 1.2516374300, 1.6160790300", \
                        "0.4800741710, 0.4835276260, 0.4868757730, 0.4953986540, 0.5035598230, 0.5243048460, 0.5444045330, 0.5967589490, 0.6487366380, 0.7865062400, 0.9242207840, 1.2893909200, 1.6539451300", \
                        "0.5151432430, 0.5185974410, 0.5219473170, 0.5304702750, 0.5386332300, 0.5593832880, 0.5794871680, 0.6318457220, 0.6838078360, 0.8215031860, 0.9591667230, 1.3243201000, 1.6889595600", \
                        "0.5827753300, 0.5862306790, 0.5895805120, 0.5981059460, 0.6062713500, 0.6270270910, 0.6471378670, 0.6995086750, 0.7514612900, 0.8890624950, 1.0266309700, 1.3917116800, 1.7564734700", \
                        "0.6392726060, 0.6427284880, 0.6460796510, 0.6546062880, 0.6627712870, 0.6835306210, 0.7036438590, 0.7560234060, 0.8079797610, 0.9455408280, 1.0830472600, 1.4480411600, 1.8128569300", \
                        "0.7472775060, 0.7507337950, 0.7540858710, 0.7626128130, 0.7707812200, 0.7915410030, 0.8116594090, 0.8640474730, 0.9160118590, 1.0535549300, 1.1909913300, 1.5558164100, 1.9206314300", \
                        "0.8375458120, 0.8410031870, 0.8443552100, 0.8528832250, 0.8610514990, 0.8818134270, 0.9019317840, 0.9543235900, 1.0062938200, 1.1438412900, 1.2812545200, 1.6459731400, 2.0107327600");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0363522144, 0.0400909334, 0.0437885261, 0.0535478580, 0.0632258027, 0.0888521725, 0.1145420480, 0.1831643480, 0.2521609890, 0.4358421860, 0.6196567600, 1.1075282400, 1.5953565700", \
                        "0.0363450227, 0.0400857080, 0.0437954389, 0.0535460595, 0.0632157439, 0.0888496714, 0.1145391620, 0.1831646780, 0.2521608650, 0.4358419660, 0.6196567330, 1.1075286200, 1.5953559300", \
                        "0.0363493598, 0.0400680426, 0.0437841616, 0.0535449200, 0.0632233909, 0.0888476858, 0.1145368530, 0.1831641250, 0.2521608880, 0.4358422590, 0.6196563930, 1.1075286300, 1.5953563800", \
                        "0.0363446644, 0.0400638580, 0.0437928722, 0.0535335715, 0.0632132855, 0.0888485998, 0.1145366900, 0.1831639410, 0.2521606210, 0.4358423020, 0.6196574490, 1.1075289100, 1.5953562200", \
                        "0.0363439931, 0.0400667263, 0.0437899213, 0.0535345597, 0.0632173268, 0.0888408039, 0.1145352460, 0.1831637090, 0.2521605700, 0.4358423040, 0.6196565540, 1.1075280000, 1.5953560800", \
                        "0.0363404880, 0.0400745350, 0.0437877275, 0.0535310605, 0.0632154668, 0.0888397898, 0.1145365930, 0.1831632530, 0.2521603220, 0.4358424490, 0.6196564850, 1.1075289100, 1.5953563500", \
                        "0.0363361718, 0.0400685762, 0.0437836644, 0.0535351936, 0.0632089502, 0.0888414036, 0.1145307700, 0.1831624030, 0.2521609950, 0.4358424730, 0.6196567840, 1.1075289000, 1.5953567800", \
                        "0.0363106218, 0.0400658296, 0.0437640344, 0.0535155164, 0.0632102456, 0.0888385691, 0.1145313740, 0.1831587910, 0.2521603210, 0.4358416770, 0.6196570070, 1.1075289100, 1.5953562100", \
                        "0.0363277085, 0.0400620208, 0.0437693897, 0.0535270804, 0.0631994317, 0.0888358257, 0.1145268180, 0.1831572050, 0.2521601880, 0.4358425400, 0.6196576180, 1.1075288800, 1.5953567100", \
                        "0.0363233081, 0.0400577228, 0.0437560751, 0.0535105375, 0.0632025651, 0.0888310945, 0.1145251480, 0.1831582550, 0.2521593600, 0.4358426100, 0.6196569910, 1.1075289000, 1.5953567200", \
                        "0.0363205307, 0.0400559741, 0.0437664546, 0.0535037944, 0.0631986163, 0.0888251432, 0.1145232380, 0.1831569910, 0.2521582050, 0.4358412260, 0.6196575620, 1.1075289300, 1.5953566300", \
                        "0.0363140345, 0.0400510675, 0.0437607567, 0.0535126176, 0.0631865014, 0.0888235163, 0.1145160890, 0.1831520840, 0.2521583700, 0.4358422210, 0.6196577730, 1.1075285000, 1.5953566800", \
                        "0.0363067520, 0.0400459933, 0.0437560351, 0.0534974006, 0.0631836667, 0.0888222449, 0.1145141520, 0.1831539010, 0.2521579810, 0.4358427530, 0.6196572050, 1.1075287800, 1.5953563100");
                }
            }
        }
    }
}
