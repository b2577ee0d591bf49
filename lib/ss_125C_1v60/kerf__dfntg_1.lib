library ("kerf_sky130__ss_125C_1v60__kerf__dfntg_1") {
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
    lu_table_template ("kerf_constraint_9_9") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
        index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
    }
    cell ("kerf__dfntg_1") {
        area : 20.0192000000;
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
            capacitance : 0.0015176404;
            direction : input;
            fall_capacitance : 0.0015173591;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015179216;
        }
        pin ("D") {
            capacitance : 0.0015175990;
            direction : input;
            fall_capacitance : 0.0015174365;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015177615;
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("kerf_constraint_9_9") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0507656069, 0.0663910518, 0.0855334198, 0.1356613460, 0.1696286790, 0.1986174650, 0.2471733950, 0.2873820290, 0.3521991960", \
                        "0.0293236188, 0.0450844779, 0.0646535848, 0.1156371330, 0.1499951620, 0.1792488990, 0.2281454260, 0.2685559400, 0.3335998810", \
                        "0.0047565949, 0.0201084878, 0.0394205398, 0.0903291128, 0.1248378050, 0.1542314390, 0.2033294940, 0.2438995490, 0.3092067710", \
                        "-0.0633915721, -0.0477376454, -0.0291299293, 0.0199350393, 0.0539975832, 0.0834370807, 0.1329238910, 0.1738774670, 0.2397833170", \
                        "-0.1104616230, -0.0945751076, -0.0758891705, -0.0272644972, 0.0063995985, 0.0355579416, 0.0849188313, 0.1260006390, 0.1922777540", \
                        "-0.1509486020, -0.1349453600, -0.1162784170, -0.0677111568, -0.0341894030, -0.0052057775, 0.0438380375, 0.0848053395, 0.1511954610", \
                        "-0.2194864250, -0.2033945680, -0.1848635480, -0.1366365600, -0.1033364830, -0.0744606859, -0.0257280690, 0.0148879191, 0.0809492471", \
                        "-0.2764123780, -0.2603462720, -0.2419898690, -0.1945257310, -0.1617391730, -0.1330919950, -0.0845531864, -0.0441260920, 0.0215502187", \
                        "-0.3674084830, -0.3516011510, -0.3337286880, -0.2884075260, -0.2570777330, -0.2294454940, -0.1818483730, -0.1418195110, -0.0765818414");
                }
                fall_constraint ("kerf_constraint_9_9") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.1159803640, 0.1340647200, 0.1568146370, 0.2192766570, 0.2627217070, 0.2996433740, 0.3627053740, 0.4165651950, 0.5078978640", \
                        "0.0964923606, 0.1145888010, 0.1373684030, 0.1998967050, 0.2431521890, 0.2799612560, 0.3428918170, 0.3966732610, 0.4878957940", \
                        "0.0783090338, 0.0963938827, 0.1191959340, 0.1811610080, 0.2236981800, 0.2599462500, 0.3220075990, 0.3751317600, 0.4653825580", \
                        "0.0407354955, 0.0587301461, 0.0810457796, 0.1416692780, 0.1831659200, 0.2184325770, 0.2786562780, 0.3300959830, 0.4172348150", \
                        "0.0155446686, 0.0336048672, 0.0559314679, 0.1163815940, 0.1575876310, 0.1925189340, 0.2520176700, 0.3027804320, 0.3885951010", \
                        "-0.0065909931, 0.0115034356, 0.0339174425, 0.0944619962, 0.1355775910, 0.1703381620, 0.2293546420, 0.2796652810, 0.3646287340", \
                        "-0.0448055247, -0.0267238552, -0.0042328332, 0.0565316984, 0.0976653678, 0.1322941580, 0.1907287880, 0.2404493530, 0.3242779610", \
                        "-0.0776147979, -0.0595534405, -0.0370596715, 0.0238107639, 0.0650224210, 0.0996272354, 0.1577373750, 0.2070825760, 0.2901595560", \
                        "-0.1328485240, -0.1148240770, -0.0923935223, -0.0315314137, 0.0098242468, 0.0444708805, 0.1022586510, 0.1511723990, 0.2333175770");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("kerf_constraint_9_9") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0330810199, 0.0166747290, -0.0007348095, -0.0405603130, -0.0658854476, -0.0869176639, -0.1206179250, -0.1469792550, -0.1863209210", \
                        "0.0504177504, 0.0337991207, 0.0163389681, -0.0230434373, -0.0481150823, -0.0691233960, -0.1030451830, -0.1297203510, -0.1697095750", \
                        "0.0731981967, 0.0565949278, 0.0387328539, -0.0008549512, -0.0258830989, -0.0468766855, -0.0810226676, -0.1080902050, -0.1489702390", \
                        "0.1376892940, 0.1210080580, 0.1027539650, 0.0623982108, 0.0368743580, 0.0154720352, -0.0195179262, -0.0476628139, -0.0911743094", \
                        "0.1801994840, 0.1636876600, 0.1455617240, 0.1051352650, 0.0793577033, 0.0576116934, 0.0219496631, -0.0068806555, -0.0519581087", \
                        "0.2162693230, 0.1999548400, 0.1819958770, 0.1416896160, 0.1158864830, 0.0939267756, 0.0577583973, 0.0284260903, -0.0177051277", \
                        "0.2765788140, 0.2605927730, 0.2429412940, 0.2030454840, 0.1773987950, 0.1553222980, 0.1185224390, 0.0884508485, 0.0408232807", \
                        "0.3269807440, 0.3112295600, 0.2938254600, 0.2543877710, 0.2289360370, 0.2069552330, 0.1699043730, 0.1393844410, 0.0907266617", \
                        "0.4103400720, 0.3948946230, 0.3778527670, 0.3392018470, 0.3141423330, 0.2924656320, 0.2554765720, 0.2245523180, 0.1747020400");
                }
                fall_constraint ("kerf_constraint_9_9") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0642476618, -0.0823170267, -0.1051266320, -0.1661271140, -0.2056442050, -0.2396300570, -0.2972661800, -0.3459620240, -0.4269930470", \
                        "-0.0517408216, -0.0697846529, -0.0924944360, -0.1528976560, -0.1921015980, -0.2258520690, -0.2831429250, -0.3315877790, -0.4124133260", \
                        "-0.0379673060, -0.0558971664, -0.0782194901, -0.1381304960, -0.1771093590, -0.2106598890, -0.2676361050, -0.3158511290, -0.3964375040", \
                        "-0.0033034087, -0.0213645563, -0.0436049354, -0.1032189710, -0.1420695580, -0.1752780970, -0.2317276380, -0.2795668250, -0.3596859010", \
                        "0.0190580463, 0.0009450770, -0.0214467439, -0.0812594655, -0.1203121880, -0.1533856350, -0.2096486010, -0.2573633590, -0.3373730190", \
                        "0.0383722523, 0.0203052092, -0.0021468333, -0.0621642160, -0.1014783090, -0.1345014570, -0.1906464070, -0.2382542660, -0.3181353590", \
                        "0.0712803103, 0.0532521859, 0.0307963087, -0.0294714445, -0.0692718070, -0.1023347460, -0.1584009020, -0.2058956060, -0.2855874640", \
                        "0.0993959923, 0.0814160075, 0.0589936415, -0.0013766484, -0.0415233264, -0.0747381965, -0.1308079670, -0.1782544540, -0.2578173230", \
                        "0.1472862290, 0.1293322920, 0.1069747540, 0.0465848105, 0.0059759277, -0.0275552937, -0.0837090788, -0.1311510770, -0.2105871100");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.0901297385;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.2936917860, 0.3011946420, 0.3079531460, 0.3239829420, 0.3384164000, 0.3740419570, 0.4085855230, 0.4993253620, 0.5896989660, 0.8292175650, 1.0686000600, 1.7038611400, 2.3389562300", \
                        "0.2964735320, 0.3039767670, 0.3107408410, 0.3267659480, 0.3411964370, 0.3768226060, 0.4113684650, 0.5021068310, 0.5924806150, 0.8319995610, 1.0713865500, 1.7066429300, 2.3417417600", \
                        "0.2993298710, 0.3068335350, 0.3135979870, 0.3296216350, 0.3440526950, 0.3796811630, 0.4142248120, 0.5049635670, 0.5953387980, 0.8348557690, 1.0742438100, 1.7095023000, 2.3446009300", \
                        "0.3060731300, 0.3135758650, 0.3203389900, 0.3363642530, 0.3507951720, 0.3864219870, 0.4209663060, 0.5117052160, 0.6020784790, 0.8415983120, 1.0809848300, 1.7162451600, 2.3513467800", \
                        "0.3129523560, 0.3204565830, 0.3272197510, 0.3432455510, 0.3576778000, 0.3933019440, 0.4278486340, 0.5185858310, 0.6089604770, 0.8484792840, 1.0878665100, 1.7231280500, 2.3582335800", \
                        "0.3290965900, 0.3365998660, 0.3433639040, 0.3593888610, 0.3738200900, 0.4094479250, 0.4439910290, 0.5347299530, 0.6251041170, 0.8646227330, 1.1040110800, 1.7392755500, 2.3743892500", \
                        "0.3454206200, 0.3529227090, 0.3596867150, 0.3757125240, 0.3901444140, 0.4257704160, 0.4603154250, 0.5510530940, 0.6414262570, 0.8809459520, 1.1203338700, 1.7556011000, 2.3907242800", \
                        "0.3820177990, 0.3895214150, 0.3962845080, 0.4123092100, 0.4267405890, 0.4623678060, 0.4969119490, 0.5876515260, 0.6780247770, 0.9175429040, 1.1569314300, 1.7922056300, 2.4273446700", \
                        "0.4150237740, 0.4225272590, 0.4292914320, 0.4453168570, 0.4597479660, 0.4953752870, 0.5299182950, 0.6206576780, 0.7110312970, 0.9505499510, 1.1899369400, 1.8252163800, 2.4603704000", \
                        "0.4779049400, 0.4854078630, 0.4921717760, 0.5081953710, 0.5226276830, 0.5582529640, 0.5927967980, 0.6835341900, 0.7739075230, 1.0134254300, 1.2528138700, 1.8880996100, 2.5232798200", \
                        "0.5295293600, 0.5370321450, 0.5437935560, 0.5598211600, 0.5742510310, 0.6098776230, 0.6444209130, 0.7351568310, 0.8255294390, 1.0650471800, 1.3044356700, 1.9397269200, 2.5749262800", \
                        "0.6251987760, 0.6326985970, 0.6394608590, 0.6554840050, 0.6699149420, 0.7055390860, 0.7400818670, 0.8308174040, 0.9211891540, 1.1607056200, 1.4000940800, 2.0353906800, 2.6706183000", \
                        "0.7018009110, 0.7092988990, 0.7160595940, 0.7320813490, 0.7465091600, 0.7821347140, 0.8166757510, 0.9074080960, 0.9977810940, 1.2372987900, 1.4766873700, 2.1119858900, 2.7472287900");
                }
                rise_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0250035199, 0.0319854973, 0.0386128576, 0.0555468039, 0.0723399998, 0.1179875060, 0.1649620940, 0.2919454930, 0.4197148740, 0.7592609180, 1.0988843000, 2.0003990600, 2.9019287100", \
                        "0.0250147575, 0.0319844468, 0.0386260283, 0.0555430549, 0.0723453381, 0.1179848090, 0.1649596740, 0.2919464650, 0.4197138590, 0.7592605690, 1.0988855100, 2.0003990700, 2.9019284700", \
                        "0.0250414079, 0.0319788994, 0.0386341489, 0.0555394953, 0.0723450395, 0.1179797920, 0.1649610700, 0.2919450710, 0.4197158230, 0.7592601090, 1.0988851200, 2.0003995000, 2.9019285100", \
                        "0.0250004417, 0.0319852046, 0.0386289161, 0.0555465143, 0.0723437907, 0.1179855460, 0.1649625820, 0.2919464710, 0.4197132930, 0.7592606540, 1.0988845500, 2.0003994400, 2.9019284600", \
                        "0.0250503316, 0.0319749454, 0.0386187414, 0.0555468701, 0.0723379491, 0.1179844080, 0.1649624550, 0.2919452880, 0.4197168490, 0.7592615600, 1.0988843600, 2.0003993400, 2.9019284100", \
                        "0.0250023394, 0.0319853273, 0.0386289718, 0.0555348497, 0.0723437901, 0.1179870960, 0.1649625180, 0.2919473930, 0.4197159260, 0.7592605760, 1.0988857400, 2.0003989300, 2.9019285900", \
                        "0.0250047814, 0.0319853457, 0.0386173580, 0.0555442303, 0.0723343363, 0.1179844560, 0.1649626150, 0.2919453910, 0.4197142150, 0.7592613770, 1.0988852900, 2.0003988400, 2.9019285500", \
                        "0.0250222534, 0.0319735837, 0.0386290185, 0.0555463448, 0.0723450511, 0.1179800150, 0.1649625640, 0.2919469100, 0.4197153720, 0.7592594950, 1.0988841700, 2.0003979600, 2.9019284100", \
                        "0.0250197416, 0.0319803077, 0.0386190553, 0.0555444419, 0.0723430456, 0.1179877720, 0.1649622370, 0.2919462640, 0.4197143310, 0.7592612200, 1.0988858500, 2.0003974000, 2.9019282700", \
                        "0.0250422516, 0.0319762712, 0.0386262443, 0.0555328631, 0.0723297656, 0.1179853460, 0.1649598230, 0.2919470310, 0.4197141540, 0.7592598590, 1.0988852800, 2.0004049000, 2.9019277300", \
                        "0.0249973326, 0.0319745314, 0.0386176802, 0.0555352105, 0.0723321517, 0.1179802650, 0.1649576360, 0.2919459140, 0.4197151380, 0.7592589570, 1.0988845000, 2.0003971100, 2.9019270200", \
                        "0.0249848831, 0.0319587179, 0.0386093172, 0.0555323789, 0.0723287742, 0.1179775340, 0.1649554310, 0.2919457480, 0.4197148930, 0.7592591310, 1.0988832300, 2.0003966000, 2.9019261700", \
                        "0.0249903513, 0.0319558210, 0.0386063605, 0.0555235953, 0.0723273169, 0.1179755760, 0.1649549390, 0.2919381060, 0.4197092910, 0.7592586520, 1.0988840800, 2.0003963300, 2.9019255000");
                }
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.2305868350, 0.2375067420, 0.2436474570, 0.2575057410, 0.2694201990, 0.2976233710, 0.3240857890, 0.3925275990, 0.4604643560, 0.6402812040, 0.8187300640, 1.2813206800, 1.7300619700", \
                        "0.2333557610, 0.2402805710, 0.2464198290, 0.2602761680, 0.2721932880, 0.3003936320, 0.3268581820, 0.3952991460, 0.4632361080, 0.6430622890, 0.8215629670, 1.2844201200, 1.7334452700", \
                        "0.2362074390, 0.2431307750, 0.2492692050, 0.2631252940, 0.2750427060, 0.3032427070, 0.3297066470, 0.3981473860, 0.4660849400, 0.6459222040, 0.8244708940, 1.2875898200, 1.7368987600", \
                        "0.2429439250, 0.2498666100, 0.2560045710, 0.2698593170, 0.2817763530, 0.3099750060, 0.3364398050, 0.4048791830, 0.4728165940, 0.6526771300, 0.8313314900, 1.2950383000, 1.7449953500", \
                        "0.2498335750, 0.2567575600, 0.2628957500, 0.2767504940, 0.2886657540, 0.3168644450, 0.3433284300, 0.4117681790, 0.4797057020, 0.6595873580, 0.8383394210, 1.3026121700, 1.7532065800", \
                        "0.2660459410, 0.2729682440, 0.2791061070, 0.2929612320, 0.3048770090, 0.3330756240, 0.3595394950, 0.4279790280, 0.4959166770, 0.6758374390, 0.8547893180, 1.3202893200, 1.7723159200", \
                        "0.2824744130, 0.2893970150, 0.2955360840, 0.3093914030, 0.3213067180, 0.3495052610, 0.3759689650, 0.4444092430, 0.5123473080, 0.6922982810, 0.8714170640, 1.3380411800, 1.7914471000", \
                        "0.3197125080, 0.3266354120, 0.3327737290, 0.3466300810, 0.3585461830, 0.3867457760, 0.4132102520, 0.4816507890, 0.5495889800, 0.7295848240, 0.9089942230, 1.3778543900, 1.8342358100", \
                        "0.3537481570, 0.3606705960, 0.3668106440, 0.3806651010, 0.3925804860, 0.4207812350, 0.4472474870, 0.5156895550, 0.5836291110, 0.7636487650, 0.9432504340, 1.4139159400, 1.8729851900", \
                        "0.4189381730, 0.4258651920, 0.4320076840, 0.4458706300, 0.4577934140, 0.4860035610, 0.5124753420, 0.5809235660, 0.6488652850, 0.8289071640, 1.0087355400, 1.4823038100, 1.9465064700", \
                        "0.4728461650, 0.4797771110, 0.4859238520, 0.4997867310, 0.5117112450, 0.5399277130, 0.5664026250, 0.6348568300, 0.7028009860, 0.8828491020, 1.0627625400, 1.5380380700, 2.0060806400", \
                        "0.5735293650, 0.5804692430, 0.5866187030, 0.6004964410, 0.6124291500, 0.6406634360, 0.6671502580, 0.7356174550, 0.8035659400, 0.9836188600, 1.1635777300, 1.6405356000, 2.1138918900", \
                        "0.6547742660, 0.6617209730, 0.6678751330, 0.6817640200, 0.6937062480, 0.7219578610, 0.7484562360, 0.8169375380, 0.8848909540, 1.0649492600, 1.2449130500, 1.7223392200, 2.1981039000");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0211949658, 0.0266973451, 0.0316348193, 0.0437181555, 0.0553503648, 0.0867405228, 0.1192298310, 0.2080248150, 0.2981971990, 0.5388777850, 0.7798470490, 1.4195253000, 2.0592109900", \
                        "0.0211973390, 0.0266932364, 0.0316318671, 0.0437111479, 0.0553420883, 0.0867435332, 0.1192257710, 0.2080260550, 0.2981975670, 0.5388783620, 0.7798470540, 1.4195249000, 2.0592111300", \
                        "0.0211908473, 0.0267093550, 0.0316494833, 0.0437151588, 0.0553471615, 0.0867431298, 0.1192288200, 0.2080257420, 0.2981967650, 0.5388779630, 0.7798467950, 1.4195251200, 2.0592111900", \
                        "0.0211806233, 0.0266851986, 0.0316450910, 0.0437124965, 0.0553471699, 0.0867428645, 0.1192270950, 0.2080251950, 0.2981964840, 0.5388783950, 0.7798469300, 1.4195254100, 2.0592105200", \
                        "0.0211942991, 0.0266716934, 0.0316301124, 0.0437040625, 0.0553491977, 0.0867420581, 0.1192263460, 0.2080248730, 0.2981959150, 0.5388783300, 0.7798470020, 1.4195253800, 2.0592108300", \
                        "0.0211840399, 0.0266858321, 0.0316411558, 0.0437102451, 0.0553430853, 0.0867388459, 0.1192273350, 0.2080246900, 0.2981969150, 0.5388782410, 0.7798469650, 1.4195253100, 2.0592111900", \
                        "0.0211972439, 0.0266993351, 0.0316248774, 0.0437109161, 0.0553423361, 0.0867423269, 0.1192266570, 0.2080245750, 0.2981957780, 0.5388775990, 0.7798464870, 1.4195253500, 2.0592111200", \
                        "0.0211944878, 0.0267113176, 0.0316503485, 0.0437033491, 0.0553435086, 0.0867445546, 0.1192272970, 0.2080258530, 0.2981967910, 0.5388785660, 0.7798464830, 1.4195254100, 2.0592111600", \
                        "0.0212078175, 0.0266836989, 0.0316566611, 0.0437186596, 0.0553618836, 0.0867501074, 0.1192331490, 0.2080270260, 0.2981967580, 0.5388785870, 0.7798466630, 1.4195253700, 2.0592110500", \
                        "0.0212484614, 0.0267573514, 0.0317059785, 0.0437677747, 0.0553924130, 0.0867769886, 0.1192500870, 0.2080345010, 0.2982018590, 0.5388792550, 0.7798465070, 1.4195250200, 2.0592109200", \
                        "0.0212854813, 0.0267917831, 0.0317220255, 0.0437933763, 0.0554237504, 0.0867851318, 0.1192596380, 0.2080399710, 0.2982062320, 0.5388801700, 0.7798461320, 1.4195249300, 2.0592106900", \
                        "0.0213476837, 0.0268489079, 0.0318070411, 0.0438514908, 0.0554900617, 0.0868373375, 0.1192938790, 0.2080562140, 0.2982116630, 0.5388804670, 0.7798465490, 1.4195256500, 2.0592105100", \
                        "0.0214159530, 0.0269045774, 0.0318781002, 0.0439353312, 0.0555539005, 0.0868857780, 0.1193274270, 0.2080744110, 0.2982222020, 0.5388823130, 0.7798471170, 1.4195251200, 2.0592107000");
                }
            }
        }
    }
}
