library ("kerf_sky130__tt_025C_1v80__kerf__dfrtntg_1") {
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
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.0000000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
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
    cell ("kerf__dfrtntg_1") {
        area : 22.5216000000;
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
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
            capacitance : 0.0015415562;
            direction : input;
            fall_capacitance : 0.0015413582;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015417542;
        }
        pin ("D") {
            capacitance : 0.0021746756;
            direction : input;
            fall_capacitance : 0.0021744961;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0021748552;
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0311909448, 0.0430433313, 0.0543418636, 0.0662558723, 0.0747250119, 0.0848176956, 0.0913504647, 0.0978223756, 0.0986856158, 0.0901475631", \
                        "0.0108240741, 0.0228704378, 0.0344665444, 0.0467811437, 0.0555603212, 0.0659432285, 0.0727042637, 0.0794650593, 0.0804977742, 0.0721480099", \
                        "-0.0129954340, -0.0015227958, 0.0097814565, 0.0221005057, 0.0309950457, 0.0415468408, 0.0484307190, 0.0553826558, 0.0565674499, 0.0484795382", \
                        "-0.0457801805, -0.0342252989, -0.0234933691, -0.0116006628, -0.0027813089, 0.0079071682, 0.0149843129, 0.0222480822, 0.0236336515, 0.0158445341", \
                        "-0.0738672181, -0.0622025736, -0.0515496437, -0.0398952726, -0.0312708156, -0.0207250257, -0.0136215024, -0.0061525716, -0.0045656271, -0.0121064728", \
                        "-0.1139915730, -0.1023278900, -0.0916862919, -0.0801452684, -0.0716074007, -0.0612548826, -0.0543128614, -0.0469038332, -0.0451957630, -0.0523976776", \
                        "-0.1489943810, -0.1373398650, -0.1267773770, -0.1153145070, -0.1068060100, -0.0964603701, -0.0896079770, -0.0824011011, -0.0807823180, -0.0878880576", \
                        "-0.2086845430, -0.1972165810, -0.1870516130, -0.1759803770, -0.1676827080, -0.1574428620, -0.1506283590, -0.1436222180, -0.1422472620, -0.1496221920", \
                        "-0.2589732140, -0.2478111310, -0.2382008900, -0.2278432810, -0.2200029930, -0.2101710420, -0.2034892080, -0.1966397310, -0.1953967230, -0.2030019450", \
                        "-0.3431254650, -0.3324364340, -0.3237356930, -0.3148386780, -0.3080729010, -0.2995556550, -0.2935843930, -0.2873083650, -0.2862818800, -0.2940282250");
                }
                fall_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0778076980, 0.0942718622, 0.1166134320, 0.1486839940, 0.1767971260, 0.2169352870, 0.2523655360, 0.3147359680, 0.3701378070, 0.4690743800", \
                        "0.0614933325, 0.0779913138, 0.1003815050, 0.1323339060, 0.1602116670, 0.2000747710, 0.2352877600, 0.2973038440, 0.3524191090, 0.4509663660", \
                        "0.0449238684, 0.0613803184, 0.0836202436, 0.1152368080, 0.1428024980, 0.1821941790, 0.2170111100, 0.2783942340, 0.3330148720, 0.4309211100", \
                        "0.0246179321, 0.0408984738, 0.0627995279, 0.0941144937, 0.1214402630, 0.1604274440, 0.1948748550, 0.2556176930, 0.3096929420, 0.4067015680", \
                        "0.0068500660, 0.0231173502, 0.0449107760, 0.0760886220, 0.1032793670, 0.1420103870, 0.1762100380, 0.2365384450, 0.2902788510, 0.3867090310", \
                        "-0.0195808395, -0.0031979979, 0.0186448770, 0.0497845897, 0.0768822426, 0.1153306730, 0.1492384400, 0.2090899430, 0.2624174220, 0.3581928470", \
                        "-0.0432719127, -0.0267943868, -0.0048554207, 0.0263209350, 0.0534100500, 0.0916966961, 0.1253856720, 0.1848469800, 0.2378691940, 0.3331271240", \
                        "-0.0850803097, -0.0685564564, -0.0465131052, -0.0152782380, 0.0118634844, 0.0500066191, 0.0834110669, 0.1423400680, 0.1948697040, 0.2893209240", \
                        "-0.1219784460, -0.1055925390, -0.0834717651, -0.0522351125, -0.0250418488, 0.0130917716, 0.0463601122, 0.1049400730, 0.1571322690, 0.2509887240", \
                        "-0.1877591600, -0.1713553110, -0.1493847160, -0.1181498290, -0.0909128365, -0.0527065714, -0.0195831045, 0.0386608064, 0.0904895583, 0.1835825710");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0262603662, 0.0150696602, 0.0070123582, -0.0011594075, -0.0066603849, -0.0119219427, -0.0138127036, -0.0112676852, -0.0033613619, 0.0215792657", \
                        "0.0432649370, 0.0318785586, 0.0237997771, 0.0158163397, 0.0105020242, 0.0053793917, 0.0034194052, 0.0056411482, 0.0131734302, 0.0374020422", \
                        "0.0656431170, 0.0541361359, 0.0458640297, 0.0377834937, 0.0324389632, 0.0273061540, 0.0252787544, 0.0271554451, 0.0342254337, 0.0575016803", \
                        "0.0958995053, 0.0844980491, 0.0761690629, 0.0681707220, 0.0627431867, 0.0574150105, 0.0551469657, 0.0563471375, 0.0625653160, 0.0841372695", \
                        "0.1211168210, 0.1098853960, 0.1015971960, 0.0937323054, 0.0882965754, 0.0828092255, 0.0803326648, 0.0810341301, 0.0866427119, 0.1068857410", \
                        "0.1567362460, 0.1457323130, 0.1375826100, 0.1299020790, 0.1245845300, 0.1189833460, 0.1162833190, 0.1164289280, 0.1213909670, 0.1401543530", \
                        "0.1873781010, 0.1765556490, 0.1685267090, 0.1610192110, 0.1558415530, 0.1502488410, 0.1474202330, 0.1471876300, 0.1516976380, 0.1694382170", \
                        "0.2400160490, 0.2294318420, 0.2215780900, 0.2144068680, 0.2094292300, 0.2040239190, 0.2010983330, 0.2004197860, 0.2043413910, 0.2207128300", \
                        "0.2857091110, 0.2752687820, 0.2675399550, 0.2606434000, 0.2558124030, 0.2506204230, 0.2477189510, 0.2468079170, 0.2503700410, 0.2658338400", \
                        "0.3655523470, 0.3552688290, 0.3477375430, 0.3411903060, 0.3366478480, 0.3317496990, 0.3290340110, 0.3279596230, 0.3310969900, 0.3454529010");
                }
                fall_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0508714231, -0.0673297382, -0.0896794123, -0.1208871090, -0.1471120650, -0.1849173260, -0.2179715750, -0.2756194780, -0.3263839290, -0.4165560390", \
                        "-0.0382312720, -0.0546283613, -0.0767377678, -0.1076659030, -0.1337226390, -0.1712967690, -0.2042548210, -0.2618921540, -0.3127587650, -0.4032101940", \
                        "-0.0230895632, -0.0392740045, -0.0610459322, -0.0917338050, -0.1176768870, -0.1550256270, -0.1878389290, -0.2453171140, -0.2961105220, -0.3865217210", \
                        "-0.0043212524, -0.0204650429, -0.0420957552, -0.0726318196, -0.0985170752, -0.1356595710, -0.1683560190, -0.2257280120, -0.2765185720, -0.3670124100", \
                        "0.0119321280, -0.0043686352, -0.0260424942, -0.0565813401, -0.0825114153, -0.1195242040, -0.1521421990, -0.2094488380, -0.2602504420, -0.3508764180", \
                        "0.0358883887, 0.0194199291, -0.0023962200, -0.0330182118, -0.0590839604, -0.0959820301, -0.1285015880, -0.1856781210, -0.2364288320, -0.3270841100", \
                        "0.0571975482, 0.0407299925, 0.0188041175, -0.0119054650, -0.0381067385, -0.0749849906, -0.1074416710, -0.1645117190, -0.2151874680, -0.3058072790", \
                        "0.0953465980, 0.0789540968, 0.0569367117, 0.0261339706, -0.0002779393, -0.0372153553, -0.0696085575, -0.1265126870, -0.1770417730, -0.2674796850", \
                        "0.1299231910, 0.1134643270, 0.0914983932, 0.0606745105, 0.0341490720, -0.0028885125, -0.0352548852, -0.0920565613, -0.1424677790, -0.2327091810", \
                        "0.1926015700, 0.1762319760, 0.1542190360, 0.1233495990, 0.0967948030, 0.0595773977, 0.0272799379, -0.0294341493, -0.0797150545, -0.1696676030");
                }
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0056695214;
            direction : input;
            fall_capacitance : 0.0056140064;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0057250365;
            timing () {
                related_pin : "CLK_N";
                timing_type : "recovery_falling";
                rise_constraint ("kerf_constraint_10_12") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.3750000000, 1.5000000000");
                    values("0.0347710646, 0.0460331177, 0.0572656725, 0.0700417137, 0.0794789451, 0.0914306294, 0.1003918720, 0.1124388900, 0.1218907820, 0.1389882130, 0.1535302090, 0.1710843310", \
                        "0.0142939053, 0.0257054914, 0.0371659162, 0.0502835703, 0.0600034603, 0.0722726740, 0.0814544584, 0.0935952292, 0.1022256060, 0.1156175200, 0.1274606720, 0.1439517210", \
                        "-0.0094981690, 0.0014598130, 0.0125188526, 0.0253957463, 0.0351315031, 0.0475178736, 0.0567668697, 0.0688512882, 0.0768262286, 0.0871039168, 0.0960124781, 0.1086143520", \
                        "-0.0421795527, -0.0310850394, -0.0203400719, -0.0080149004, 0.0013199410, 0.0135297892, 0.0228644961, 0.0350295079, 0.0424473973, 0.0500591842, 0.0564291537, 0.0656240525", \
                        "-0.0702191252, -0.0589446214, -0.0482335645, -0.0360354994, -0.0268845276, -0.0150856108, -0.0059009451, 0.0063391776, 0.0136734233, 0.0200676216, 0.0249696477, 0.0322985838", \
                        "-0.1102975030, -0.0989253952, -0.0881716244, -0.0761081548, -0.0670068383, -0.0553519170, -0.0464362903, -0.0344343722, -0.0271174491, -0.0214347371, -0.0177765297, -0.0123757213", \
                        "-0.1452279380, -0.1338405900, -0.1230917330, -0.1111486350, -0.1021114400, -0.0904336792, -0.0814926991, -0.0696697739, -0.0624262745, -0.0569701996, -0.0537712874, -0.0493438616", \
                        "-0.2048819340, -0.1935532070, -0.1830183640, -0.1714141960, -0.1626522040, -0.1511682810, -0.1421265940, -0.1301565610, -0.1229967970, -0.1177327050, -0.1149094560, -0.1112925960", \
                        "-0.2551210960, -0.2439744190, -0.2337788640, -0.2227365590, -0.2144241560, -0.2034883620, -0.1946123100, -0.1825399950, -0.1752898740, -0.1701593570, -0.1675289810, -0.1643358620", \
                        "-0.3391871610, -0.3283188000, -0.3186350010, -0.3085416860, -0.3011742980, -0.2917705710, -0.2840645790, -0.2729266970, -0.2658657440, -0.2609801890, -0.2586830520, -0.2561106380");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.1202310415;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.1874901360, 0.1926272590, 0.1973271990, 0.2087101400, 0.2192389690, 0.2458024180, 0.2717523600, 0.3398229580, 0.4074797530, 0.5866158300, 0.7656045590, 1.2405742100, 1.7155011400", \
                        "0.1901341020, 0.1952726280, 0.1999721150, 0.2113534850, 0.2218831150, 0.2484439940, 0.2743999450, 0.3424675620, 0.4101245760, 0.5892607710, 0.7682494500, 1.2432201800, 1.7181429200", \
                        "0.1928953370, 0.1980325550, 0.2027309530, 0.2141114540, 0.2246437740, 0.2512059130, 0.2771608950, 0.3452303410, 0.4128867340, 0.5920220140, 0.7710109250, 1.2459797000, 1.7209046800", \
                        "0.1995071100, 0.2046456560, 0.2093426140, 0.2207259920, 0.2312574600, 0.2578195840, 0.2837738780, 0.3518416790, 0.4194986310, 0.5986350020, 0.7776237480, 1.2525934600, 1.7275166700", \
                        "0.2062941070, 0.2114342740, 0.2161311090, 0.2275143880, 0.2380452980, 0.2646089820, 0.2905585890, 0.3586293350, 0.4262857630, 0.6054234810, 0.7844130370, 1.2593801000, 1.7343060000", \
                        "0.2222026170, 0.2273420690, 0.2320406330, 0.2434233150, 0.2539537590, 0.2805152250, 0.3064674180, 0.3745367430, 0.4421934310, 0.6213292200, 0.8003180800, 1.2752876500, 1.7502124900", \
                        "0.2378833300, 0.2430199800, 0.2477174560, 0.2591014790, 0.2696295260, 0.2961947740, 0.3221450800, 0.3902141810, 0.4578699170, 0.6370067530, 0.8159956430, 1.2909647500, 1.7658890900", \
                        "0.2707313670, 0.2758649730, 0.2805655450, 0.2919476130, 0.3024761830, 0.3290390820, 0.3549902930, 0.4230587840, 0.4907146230, 0.6698496370, 0.8488382190, 1.3238072600, 1.7987324100", \
                        "0.2988620400, 0.3039987240, 0.3086966570, 0.3200761270, 0.3306063650, 0.3571704320, 0.3831184820, 0.4511851470, 0.5188392970, 0.6979743930, 0.8769623040, 1.3519311900, 1.8268562100", \
                        "0.3527435250, 0.3578767630, 0.3625768280, 0.3739543940, 0.3844845970, 0.4110447080, 0.4369935680, 0.5050578520, 0.5727120240, 0.7518453160, 0.9308331440, 1.4058014700, 1.8807264900", \
                        "0.3978073140, 0.4029390560, 0.4076372580, 0.4190156260, 0.4295414320, 0.4561031190, 0.4820494400, 0.5501125200, 0.6177647760, 0.7968975540, 0.9758850250, 1.4508527000, 1.9257777500", \
                        "0.4835631820, 0.4886927190, 0.4933856110, 0.5047657110, 0.5152914780, 0.5418500440, 0.5677939150, 0.6358523260, 0.7035048350, 0.8826358970, 1.0616230700, 1.5365903200, 2.0115150600", \
                        "0.5552917920, 0.5604201130, 0.5651143420, 0.5764888300, 0.5870143700, 0.6135680710, 0.6395115510, 0.7075704910, 0.7752175730, 0.9543479020, 1.1333344100, 1.6083014300, 2.0832260100");
                }
                rise_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0167896814, 0.0219083272, 0.0268591515, 0.0397408384, 0.0526774435, 0.0877075704, 0.1233462280, 0.2188882730, 0.3147701880, 0.5696458190, 0.8246995340, 1.5018408600, 2.1790063500", \
                        "0.0168268812, 0.0219203179, 0.0268543421, 0.0397341463, 0.0526784747, 0.0877081992, 0.1233443160, 0.2188881860, 0.3147702510, 0.5696454180, 0.8246995080, 1.5018406700, 2.1790063100", \
                        "0.0167842912, 0.0218898103, 0.0268535597, 0.0397340691, 0.0526773706, 0.0877081535, 0.1233430480, 0.2188878240, 0.3147695670, 0.5696455980, 0.8246995390, 1.5018405700, 2.1790060400", \
                        "0.0168050481, 0.0219204182, 0.0268495803, 0.0397339218, 0.0526820185, 0.0877031183, 0.1233437060, 0.2188881570, 0.3147702390, 0.5696454300, 0.8246995310, 1.5018409200, 2.1790060700", \
                        "0.0168087949, 0.0218846068, 0.0268499936, 0.0397368539, 0.0526763781, 0.0877065742, 0.1233460150, 0.2188884120, 0.3147703300, 0.5696454080, 0.8246994450, 1.5018406000, 2.1790061900", \
                        "0.0168113437, 0.0219198485, 0.0268511869, 0.0397268895, 0.0526775993, 0.0877077036, 0.1233425110, 0.2188884230, 0.3147697010, 0.5696465350, 0.8246993620, 1.5018408500, 2.1790060500", \
                        "0.0167992548, 0.0218671269, 0.0268468995, 0.0397229328, 0.0526770499, 0.0877007871, 0.1233469740, 0.2188881590, 0.3147691320, 0.5696461630, 0.8246991660, 1.5018407100, 2.1790060400", \
                        "0.0168134231, 0.0219058522, 0.0268317333, 0.0397357927, 0.0526845375, 0.0877053884, 0.1233456430, 0.2188876080, 0.3147683110, 0.5696464180, 0.8246988060, 1.5018408600, 2.1790062000", \
                        "0.0168086512, 0.0218704546, 0.0268384838, 0.0397180640, 0.0526698729, 0.0876929918, 0.1233431870, 0.2188863970, 0.3147679360, 0.5696456100, 0.8246994090, 1.5018406900, 2.1790060800", \
                        "0.0167765307, 0.0218639708, 0.0268265183, 0.0397010078, 0.0526686348, 0.0876975754, 0.1233402400, 0.2188840420, 0.3147673530, 0.5696457690, 0.8246991270, 1.5018406400, 2.1790059900", \
                        "0.0167350078, 0.0218768488, 0.0268161602, 0.0396925244, 0.0526637612, 0.0876880092, 0.1233329860, 0.2188815290, 0.3147661400, 0.5696457100, 0.8246981440, 1.5018407200, 2.1790062600", \
                        "0.0167243246, 0.0218378717, 0.0267906922, 0.0396755751, 0.0526433592, 0.0876755731, 0.1233299200, 0.2188786520, 0.3147648030, 0.5696452890, 0.8246987280, 1.5018404700, 2.1790063300", \
                        "0.0167163250, 0.0218103132, 0.0267844585, 0.0396846800, 0.0526304659, 0.0876771161, 0.1233200150, 0.2188750520, 0.3147608630, 0.5696447110, 0.8246987800, 1.5018404300, 2.1790062900");
                }
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.1676784890, 0.1723535500, 0.1764273770, 0.1854287600, 0.1930160700, 0.2104975290, 0.2264759940, 0.2669539040, 0.3067919600, 0.4122068550, 0.5175202260, 0.7962404390, 1.0734293700", \
                        "0.1703674020, 0.1750350980, 0.1791092490, 0.1881105370, 0.1956956910, 0.2131794350, 0.2291563860, 0.2696353360, 0.3094732550, 0.4148872410, 0.5202040040, 0.7989479880, 1.0761739500", \
                        "0.1731417850, 0.1778136480, 0.1818869430, 0.1908886910, 0.1984750060, 0.2159575170, 0.2319348590, 0.2724130870, 0.3122507630, 0.4176658000, 0.5229844860, 0.8017506410, 1.0790118800", \
                        "0.1797635570, 0.1844397920, 0.1885130830, 0.1975149470, 0.2050999180, 0.2225838510, 0.2385612980, 0.2790391690, 0.3188770480, 0.4242927510, 0.5296153820, 0.8084312970, 1.0857746700", \
                        "0.1865554930, 0.1912314030, 0.1953066070, 0.2043083900, 0.2118927630, 0.2293762310, 0.2453531560, 0.2858321010, 0.3256699610, 0.4310857780, 0.5364123660, 0.8152751880, 1.0926979400", \
                        "0.2025080090, 0.2071783090, 0.2112540880, 0.2202560930, 0.2278415950, 0.2453248740, 0.2613020190, 0.3017799370, 0.3416175370, 0.4470346550, 0.5523696320, 0.8313303940, 1.1089270200", \
                        "0.2184018790, 0.2230769980, 0.2271531800, 0.2361540010, 0.2437401090, 0.2612236930, 0.2772012440, 0.3176797680, 0.3575177590, 0.4629347440, 0.5682759840, 0.8473224290, 1.1250818700", \
                        "0.2522693760, 0.2569444710, 0.2610193200, 0.2700221390, 0.2776075020, 0.2950912760, 0.3110690660, 0.3515495040, 0.3913876000, 0.4968062440, 0.6021563500, 0.8813632320, 1.1594541700", \
                        "0.2813693360, 0.2860445370, 0.2901226230, 0.2991233420, 0.3067108910, 0.3241972450, 0.3401776860, 0.3806598080, 0.4204990030, 0.5259184000, 0.6312737650, 0.9105973800, 1.1889655600", \
                        "0.3376127060, 0.3422944480, 0.3463740410, 0.3553783550, 0.3629663600, 0.3804565570, 0.3964397310, 0.4369265340, 0.4767686140, 0.5821900780, 0.6875507910, 0.9670356200, 1.2458755000", \
                        "0.3849585710, 0.3896455370, 0.3937255850, 0.4027349990, 0.4103256100, 0.4278214630, 0.4438085360, 0.4843014790, 0.5241444810, 0.6295671140, 0.7349297320, 1.0144913400, 1.2936307300", \
                        "0.4757737080, 0.4804695690, 0.4845572530, 0.4935763190, 0.5011710640, 0.5186798280, 0.5346770350, 0.5751827380, 0.6150310050, 0.7204576230, 0.8258216460, 1.1054399300, 1.3849062900", \
                        "0.5523202200, 0.5570242160, 0.5611168410, 0.5701429120, 0.5777453170, 0.5952668200, 0.6112729470, 0.6517906220, 0.6916439270, 0.7970749040, 0.9024404000, 1.1820693800, 1.4616402700");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0144840035, 0.0178502980, 0.0208070297, 0.0278753383, 0.0345846705, 0.0523718579, 0.0706688632, 0.1209366340, 0.1724127080, 0.3107162450, 0.4495376400, 0.8182103360, 1.1868979200", \
                        "0.0144703787, 0.0178481297, 0.0207982173, 0.0278764099, 0.0345718327, 0.0523709812, 0.0706651077, 0.1209351410, 0.1724150790, 0.3107159670, 0.4495378290, 0.8182105740, 1.1868977700", \
                        "0.0144619076, 0.0178538595, 0.0208066873, 0.0278764355, 0.0345848157, 0.0523651280, 0.0706741287, 0.1209353830, 0.1724131640, 0.3107173960, 0.4495373200, 0.8182103880, 1.1868979200", \
                        "0.0144848919, 0.0178544861, 0.0208066995, 0.0278765194, 0.0345742679, 0.0523716329, 0.0706742752, 0.1209365530, 0.1724125280, 0.3107156400, 0.4495366990, 0.8182105040, 1.1868977100", \
                        "0.0144851919, 0.0178498644, 0.0208078526, 0.0278773155, 0.0345698768, 0.0523757462, 0.0706693392, 0.1209343740, 0.1724130240, 0.3107156660, 0.4495371750, 0.8182097170, 1.1868978600", \
                        "0.0144830035, 0.0178483219, 0.0208085564, 0.0278829559, 0.0345830176, 0.0523654372, 0.0706696138, 0.1209338670, 0.1724124650, 0.3107157350, 0.4495378060, 0.8182102570, 1.1868977100", \
                        "0.0144691501, 0.0178471075, 0.0208125098, 0.0278948810, 0.0345870742, 0.0523656630, 0.0706698547, 0.1209353760, 0.1724132260, 0.3107158310, 0.4495376980, 0.8182102530, 1.1868975300", \
                        "0.0144771973, 0.0178597448, 0.0208179176, 0.0279051638, 0.0345946097, 0.0523711494, 0.0706739805, 0.1209372270, 0.1724140030, 0.3107166190, 0.4495369510, 0.8182100690, 1.1868975800", \
                        "0.0144941594, 0.0178733588, 0.0208307610, 0.0279134897, 0.0346086022, 0.0523897410, 0.0706788778, 0.1209419350, 0.1724149670, 0.3107166210, 0.4495379030, 0.8182105850, 1.1868975600", \
                        "0.0145398699, 0.0179078781, 0.0208596730, 0.0279313525, 0.0346338526, 0.0524020090, 0.0706898094, 0.1209469840, 0.1724221280, 0.3107188390, 0.4495382370, 0.8182097140, 1.1868973000", \
                        "0.0145683616, 0.0179406909, 0.0208948645, 0.0279534132, 0.0346590326, 0.0524277663, 0.0707097336, 0.1209548340, 0.1724236630, 0.3107190480, 0.4495367160, 0.8182107450, 1.1868979200", \
                        "0.0146309289, 0.0180089075, 0.0209581360, 0.0280347963, 0.0347216703, 0.0524754327, 0.0707407105, 0.1209762190, 0.1724345280, 0.3107212270, 0.4495392320, 0.8182101650, 1.1868976400", \
                        "0.0146913079, 0.0180676556, 0.0210195871, 0.0280847440, 0.0347747690, 0.0525036931, 0.0707766296, 0.1209965100, 0.1724499140, 0.3107250100, 0.4495404150, 0.8182105820, 1.1868979400");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0791379525, 0.0843356770, 0.0887943421, 0.0983598294, 0.1062573540, 0.1246352430, 0.1418416330, 0.1830306310, 0.2242564370, 0.3297228090, 0.4350075530, 0.7145618330, 0.9941482140", \
                        "0.0816366882, 0.0868390392, 0.0912956853, 0.1008640530, 0.1087551310, 0.1271398860, 0.1443454020, 0.1855367330, 0.2267653940, 0.3322323060, 0.4375182190, 0.7170679100, 0.9966538090", \
                        "0.0843144120, 0.0895133772, 0.0939644475, 0.1035272730, 0.1114215870, 0.1298050170, 0.1470106420, 0.1882013000, 0.2294326100, 0.3349003480, 0.4401860410, 0.7197374220, 0.9993225540", \
                        "0.0908148080, 0.0960037268, 0.1004491540, 0.1099945670, 0.1178807210, 0.1362622890, 0.1534704510, 0.1946669970, 0.2359034960, 0.3413751510, 0.4466620650, 0.7262127660, 1.0057999600", \
                        "0.0975618339, 0.1027384980, 0.1071665530, 0.1166950170, 0.1245734280, 0.1429532280, 0.1601624750, 0.2013694080, 0.2426087180, 0.3480859580, 0.4533748960, 0.7329284800, 1.0125162100", \
                        "0.1135383850, 0.1186699540, 0.1230688400, 0.1325404720, 0.1403983700, 0.1587813080, 0.1759937280, 0.2172329570, 0.2584725070, 0.3639659860, 0.4692636850, 0.7488263360, 1.0284173100", \
                        "0.1297628790, 0.1348517600, 0.1392141300, 0.1486406150, 0.1564828840, 0.1748721570, 0.1920836500, 0.2333716410, 0.2745985640, 0.3801090280, 0.4854168850, 0.7649903910, 1.0445861300", \
                        "0.1657458900, 0.1710828870, 0.1755611190, 0.1851014530, 0.1929846660, 0.2113691140, 0.2285711960, 0.2700822280, 0.3112222230, 0.4167516200, 0.5220784350, 0.8016736370, 1.0812779900", \
                        "0.1968882120, 0.2027865690, 0.2076865720, 0.2179042260, 0.2261415400, 0.2448978270, 0.2621477040, 0.3040462360, 0.3450416010, 0.4505569760, 0.5558922900, 0.8354981170, 1.1151073900", \
                        "0.2570863510, 0.2641493550, 0.2699873860, 0.2817670060, 0.2908335250, 0.3106848260, 0.3283505430, 0.3713835460, 0.4122497060, 0.5176929610, 0.6230203260, 0.9026232040, 1.1822327600", \
                        "0.3079472570, 0.3159648090, 0.3226053490, 0.3358584970, 0.3458149550, 0.3668580850, 0.3848221680, 0.4287629640, 0.4695607760, 0.5751519500, 0.6804588080, 0.9600435610, 1.2396472800", \
                        "0.4070110710, 0.4167304540, 0.4247997090, 0.4408632920, 0.4526688860, 0.4764944440, 0.4955325410, 0.5411646850, 0.5817779190, 0.6871922440, 0.7926210430, 1.0723324700, 1.3519155100", \
                        "0.4925316290, 0.5035324090, 0.5126879520, 0.5309072600, 0.5442171420, 0.5704007800, 0.5911803500, 0.6379438620, 0.6784152140, 0.7836488200, 0.8889897300, 1.1688054800, 1.4484701400");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0162384302, 0.0197457967, 0.0226886046, 0.0295559378, 0.0369980162, 0.0560982522, 0.0741914653, 0.1247699620, 0.1757539010, 0.3118922990, 0.4492379840, 0.8176884050, 1.1863734500", \
                        "0.0162485851, 0.0197463434, 0.0226901373, 0.0295596740, 0.0369962040, 0.0561038518, 0.0741887259, 0.1247715020, 0.1757592090, 0.3118968580, 0.4492383520, 0.8176876760, 1.1863734100", \
                        "0.0162393616, 0.0197418633, 0.0226886650, 0.0295594339, 0.0370005571, 0.0561014059, 0.0741905744, 0.1247719000, 0.1757592520, 0.3118978590, 0.4492386180, 0.8176878400, 1.1863734500", \
                        "0.0162287088, 0.0197391444, 0.0226852724, 0.0295623664, 0.0369913718, 0.0561101217, 0.0741877641, 0.1247708810, 0.1757573870, 0.3119001110, 0.4492390840, 0.8176882500, 1.1863734300", \
                        "0.0162276972, 0.0197274822, 0.0226727670, 0.0295653510, 0.0370023850, 0.0561068423, 0.0741828672, 0.1247674920, 0.1757558100, 0.3118978540, 0.4492382590, 0.8176875530, 1.1863734500", \
                        "0.0161899424, 0.0196973818, 0.0226468129, 0.0295676178, 0.0370148079, 0.0560952107, 0.0741599034, 0.1247551260, 0.1757455500, 0.3118785870, 0.4492345690, 0.8176883870, 1.1863734400", \
                        "0.0161891523, 0.0197024986, 0.0226547443, 0.0295680871, 0.0370205280, 0.0560820555, 0.0741332953, 0.1247307720, 0.1757250700, 0.3118396200, 0.4492293430, 0.8176883820, 1.1863733800", \
                        "0.0177990169, 0.0210691120, 0.0238064714, 0.0303413081, 0.0375427520, 0.0562860520, 0.0741899446, 0.1247178290, 0.1756761910, 0.3117074450, 0.4492086590, 0.8176881290, 1.1863734500", \
                        "0.0202712806, 0.0236822621, 0.0263906673, 0.0326930936, 0.0395482694, 0.0575488739, 0.0749385555, 0.1249573290, 0.1757049110, 0.3115448330, 0.4491854380, 0.8176881800, 1.1863734600", \
                        "0.0252687293, 0.0291692777, 0.0320224104, 0.0379793547, 0.0444015522, 0.0611226431, 0.0777025865, 0.1266549810, 0.1766044190, 0.3114528630, 0.4491557200, 0.8176876750, 1.1863734700", \
                        "0.0294944127, 0.0339170267, 0.0370236522, 0.0429998083, 0.0492182303, 0.0646285233, 0.0807934620, 0.1282455140, 0.1776065120, 0.3116750550, 0.4493642520, 0.8176889320, 1.1863734400", \
                        "0.0373720526, 0.0427858527, 0.0464466596, 0.0529811627, 0.0592484841, 0.0721554489, 0.0878659163, 0.1317179900, 0.1793049670, 0.3119196190, 0.4497096010, 0.8180453650, 1.1865502300", \
                        "0.0436962353, 0.0498451996, 0.0539501480, 0.0610910829, 0.0674887492, 0.0797951161, 0.0944570256, 0.1350876290, 0.1808683950, 0.3118882190, 0.4497498830, 0.8182764190, 1.1868110100");
                }
            }
        }
    }
}
