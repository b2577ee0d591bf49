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
                rise_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0507656069, 0.0663910518, 0.0855334198, 0.1118354090, 0.1356621850, 0.1696314960, 0.1986114700, 0.2471801740, 0.2873747950, 0.3521976780", \
                        "0.0293236188, 0.0450844779, 0.0646535848, 0.0914777879, 0.1156419730, 0.1499955210, 0.1792487900, 0.2281461270, 0.2685559470, 0.3335997440", \
                        "0.0047565949, 0.0201084878, 0.0394205398, 0.0661451639, 0.0903294521, 0.1248376510, 0.1542314780, 0.2033294560, 0.2438995650, 0.3092068370", \
                        "-0.0305561222, -0.0151694092, 0.0035252622, 0.0295335741, 0.0533691167, 0.0877522105, 0.1172318320, 0.1665706830, 0.2073250880, 0.2729171630", \
                        "-0.0633856766, -0.0477364768, -0.0291223935, -0.0035648093, 0.0199284329, 0.0540026072, 0.0834367956, 0.1329285830, 0.1738819680, 0.2397902160", \
                        "-0.1104641850, -0.0945753007, -0.0758890259, -0.0505123619, -0.0272585201, 0.0063986507, 0.0355580907, 0.0849187845, 0.1260006480, 0.1922779900", \
                        "-0.1509503460, -0.1349452470, -0.1162783900, -0.0909132966, -0.0677108870, -0.0341893703, -0.0052061680, 0.0438381697, 0.0848052213, 0.1511952830", \
                        "-0.2194932400, -0.2033947850, -0.1848637120, -0.1596517630, -0.1366325890, -0.1033358570, -0.0744607622, -0.0257278266, 0.0148877963, 0.0809491778", \
                        "-0.2764144060, -0.2603464480, -0.2419898670, -0.2171623940, -0.1945260060, -0.1617391530, -0.1330917730, -0.0845531528, -0.0441267449, 0.0215506909", \
                        "-0.3673887820, -0.3516017170, -0.3337281980, -0.3099154290, -0.2884137470, -0.2570768600, -0.2294447270, -0.1818482770, -0.1418200220, -0.0765827283");
                }
                fall_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.1159803640, 0.1340647200, 0.1568146370, 0.1895168780, 0.2192784130, 0.2627238450, 0.2996402630, 0.3627119290, 0.4165642580, 0.5078965630", \
                        "0.0964923606, 0.1145888010, 0.1373684030, 0.1701331310, 0.1998966540, 0.2431521760, 0.2799612950, 0.3428919070, 0.3966732920, 0.4878952510", \
                        "0.0783090338, 0.0963938827, 0.1191959340, 0.1517674340, 0.1811644370, 0.2236981850, 0.2599461600, 0.3220133420, 0.3751345800, 0.4653825540", \
                        "0.0579285661, 0.0759361787, 0.0984485945, 0.1305268130, 0.1595360890, 0.2013865630, 0.2370060270, 0.2979351950, 0.3500392860, 0.4385001940", \
                        "0.0407409063, 0.0587301791, 0.0810538576, 0.1128707860, 0.1416725200, 0.1831671660, 0.2184352960, 0.2786557660, 0.3300918760, 0.4172350400", \
                        "0.0155458266, 0.0336048938, 0.0559315308, 0.0876867504, 0.1163820020, 0.1575877110, 0.1925187700, 0.2520174830, 0.3027804290, 0.3885999310", \
                        "-0.0065963376, 0.0115034844, 0.0339174704, 0.0657442136, 0.0944622370, 0.1355775940, 0.1703381530, 0.2293538130, 0.2796651910, 0.3646285710", \
                        "-0.0448090108, -0.0267240046, -0.0042329318, 0.0277054288, 0.0565329357, 0.0976653479, 0.1322942460, 0.1907287510, 0.2404493570, 0.3242779390", \
                        "-0.0776139640, -0.0595533520, -0.0370597900, -0.0050997380, 0.0238112449, 0.0650223180, 0.0996271586, 0.1577373410, 0.2070825290, 0.2901595340", \
                        "-0.1328505140, -0.1148242150, -0.0923935280, -0.0605181478, -0.0315323116, 0.0098242961, 0.0444708838, 0.1022585420, 0.1511725370, 0.2333174420");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0330810199, 0.0166747290, -0.0007348095, -0.0224256172, -0.0405616896, -0.0658846674, -0.0869174026, -0.1206177560, -0.1469793580, -0.1863198970", \
                        "0.0504177504, 0.0337991207, 0.0163389681, -0.0051506210, -0.0230391000, -0.0481150348, -0.0691233888, -0.1030451880, -0.1297204880, -0.1697094460", \
                        "0.0731981967, 0.0565949278, 0.0387328539, 0.0170605911, -0.0008535833, -0.0258830706, -0.0468766415, -0.0810227128, -0.1080901760, -0.1489703500", \
                        "0.1072848760, 0.0905818981, 0.0723637738, 0.0503759529, 0.0322338101, 0.0069604138, -0.0142035238, -0.0487053742, -0.0762900420, -0.1184487780", \
                        "0.1376900730, 0.1210079590, 0.1027585070, 0.0806374772, 0.0624030103, 0.0368785148, 0.0154737996, -0.0195181928, -0.0476630063, -0.0911743016", \
                        "0.1802009590, 0.1636875830, 0.1455617320, 0.1233742080, 0.1051353220, 0.0793577013, 0.0576116983, 0.0219497696, -0.0068805954, -0.0519577294", \
                        "0.2162705920, 0.1999548450, 0.1819958620, 0.1598881430, 0.1416897790, 0.1158865610, 0.0939267968, 0.0577583999, 0.0284261542, -0.0177052181", \
                        "0.2765795090, 0.2605928490, 0.2429412940, 0.2211091870, 0.2030483850, 0.1773988730, 0.1553223350, 0.1185224380, 0.0884508355, 0.0408232752", \
                        "0.3269811800, 0.3112295810, 0.2938254100, 0.2722660000, 0.2543914860, 0.2289360010, 0.2069551850, 0.1699044060, 0.1393844540, 0.0907266680", \
                        "0.4103398250, 0.3948945920, 0.3778527820, 0.3567249220, 0.3392030480, 0.3141421520, 0.2924656390, 0.2554766700, 0.2245523700, 0.1747020620");
                }
                fall_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0642476618, -0.0823170267, -0.1051266320, -0.1377149350, -0.1661284230, -0.2056420520, -0.2396262210, -0.2972797750, -0.3459667150, -0.4269993300", \
                        "-0.0517408216, -0.0697846529, -0.0924944360, -0.1246722030, -0.1528834450, -0.1921010260, -0.2258522030, -0.2831430370, -0.3315871270, -0.4124126230", \
                        "-0.0379673060, -0.0558971664, -0.0782194901, -0.1099827880, -0.1381135610, -0.1771096520, -0.2106600580, -0.2676357730, -0.3158516840, -0.3964377670", \
                        "-0.0190462758, -0.0370239217, -0.0591844468, -0.0907174224, -0.1187937310, -0.1576380780, -0.1909626720, -0.2475940280, -0.2955474490, -0.3757916910", \
                        "-0.0032973032, -0.0213628183, -0.0436066238, -0.0751155263, -0.1032099230, -0.1420663330, -0.1752688340, -0.2317225890, -0.2795589940, -0.3596850840", \
                        "0.0190491961, 0.0009455707, -0.0214470451, -0.0530435154, -0.0812576267, -0.1203117800, -0.1533852860, -0.2096484570, -0.2573633240, -0.3373720960", \
                        "0.0383820286, 0.0203047043, -0.0021466457, -0.0338220964, -0.0621624551, -0.1014781080, -0.1345012270, -0.1906463830, -0.2382545940, -0.3181356920", \
                        "0.0712936728, 0.0532518712, 0.0307967089, -0.0009408015, -0.0294687625, -0.0692721720, -0.1023348030, -0.1584010330, -0.2058955380, -0.2855877840", \
                        "0.0994095288, 0.0814160329, 0.0589935582, 0.0272656724, -0.0013768634, -0.0415232133, -0.0747381882, -0.1308078830, -0.1782544990, -0.2578170710", \
                        "0.1472906690, 0.1293338000, 0.1069746450, 0.0753356670, 0.0465825254, 0.0059754655, -0.0275552178, -0.0837090946, -0.1311510800, -0.2105870860");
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
