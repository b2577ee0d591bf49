library ("kerf_sky130__tt_025C_1v80") {
    technology("cmos");
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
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
    lu_table_template ("kerf_constraint_8_8") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("0.0100000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
        index_2("0.0100000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
    }
    cell ("kerf__inv_1") {
        area : 3.7536000000;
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
        pin ("A") {
            capacitance : 0.0015416809;
            direction : input;
            fall_capacitance : 0.0015416239;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015417379;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 0.1748760000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0171902454, 0.0212920025, 0.0252535452, 0.0353673515, 0.0452221880, 0.0709707336, 0.0965162768, 0.1640839210, 0.2315523410, 0.4105311790, 0.5894687150, 1.0643896600, 1.5392966500", \
                        "0.0199444586, 0.0239677856, 0.0278789176, 0.0380062676, 0.0479121594, 0.0737622675, 0.0993660401, 0.1670096420, 0.2345110820, 0.4135241350, 0.5924763300, 1.0674129400, 1.5423258900", \
                        "0.0228978247, 0.0268189560, 0.0306812977, 0.0407770969, 0.0506885475, 0.0765912086, 0.1022401070, 0.1699452200, 0.2374759420, 0.4165239290, 0.5954891580, 1.0704393400, 1.5453576200", \
                        "0.0294665341, 0.0336777214, 0.0374563353, 0.0474206359, 0.0572956856, 0.0832308438, 0.1089360780, 0.1767439970, 0.2443315010, 0.4234480610, 0.6024428140, 1.0774242600, 1.5523552400", \
                        "0.0347908420, 0.0400229369, 0.0444126562, 0.0542665085, 0.0640905937, 0.0899879833, 0.1157085200, 0.1835778220, 0.2512068700, 0.4303805230, 0.6094016770, 1.0844125200, 1.5593552100", \
                        "0.0450531060, 0.0519850815, 0.0577583636, 0.0701056851, 0.0800791295, 0.1058327540, 0.1315206300, 0.1994266270, 0.2671107270, 0.4463799420, 0.6254509410, 1.1005210600, 1.5754889900", \
                        "0.0536363730, 0.0620461597, 0.0690326907, 0.0838762045, 0.0957701963, 0.1218943030, 0.1475140050, 0.2153825080, 0.2830827560, 0.4624075000, 0.6415153290, 1.1166345000, 1.5916247700", \
                        "0.0700158600, 0.0812919987, 0.0906581862, 0.1104727290, 0.1262110670, 0.1586629030, 0.1847592780, 0.2524407330, 0.3200973320, 0.4994480260, 0.6786020060, 1.1538006800, 1.6288319500", \
                        "0.0837955370, 0.0974093546, 0.1087655410, 0.1328137560, 0.1518788310, 0.1909504090, 0.2215048200, 0.2897472220, 0.3573108360, 0.5366002170, 0.7157600800, 1.1909979900, 1.6660574200", \
                        "0.1108533450, 0.1286149620, 0.1436038720, 0.1756501220, 0.2011614440, 0.2533011860, 0.2937165900, 0.3757932020, 0.4435497720, 0.6225563790, 0.8016331530, 1.2768500200, 1.7519325400", \
                        "0.1345691290, 0.1554756240, 0.1732703570, 0.2116976280, 0.2425234620, 0.3057260230, 0.3546493680, 0.4533376930, 0.5298515250, 0.7088280000, 0.8877503890, 1.3628380100, 1.8378962500", \
                        "0.1833212860, 0.2096408560, 0.2322869140, 0.2819335000, 0.3223894500, 0.4063831130, 0.4717638300, 0.6032499820, 0.7041783940, 0.9083745990, 1.0868974300, 1.5614681700, 2.0363433300", \
                        "0.2278146130, 0.2582268700, 0.2845439250, 0.3427160870, 0.3906006320, 0.4911688360, 0.5701283770, 0.7294270560, 0.8514626420, 1.0963734600, 1.2865967900, 1.7605649500, 2.2351432900");
                }
                rise_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0116921055, 0.0168420984, 0.0219705901, 0.0356171803, 0.0492715129, 0.0854868482, 0.1216952060, 0.2178053710, 0.3139159930, 0.5690302910, 0.8241426980, 1.5013030100, 2.1784686100", \
                        "0.0116862447, 0.0168502686, 0.0219919122, 0.0356300302, 0.0492729062, 0.0854866215, 0.1216949290, 0.2178054220, 0.3139157970, 0.5690302030, 0.8241421900, 1.5013032600, 2.1784685400", \
                        "0.0121056214, 0.0168483569, 0.0220018530, 0.0356269917, 0.0492768692, 0.0854865655, 0.1216956260, 0.2178041850, 0.3139156800, 0.5690290350, 0.8241425740, 1.5013033200, 2.1784685400", \
                        "0.0148065096, 0.0186345902, 0.0229715674, 0.0356431458, 0.0492694928, 0.0854817581, 0.1216937930, 0.2178061620, 0.3139170840, 0.5690301140, 0.8241425030, 1.5013031400, 2.1784685900", \
                        "0.0184254099, 0.0215618357, 0.0252717438, 0.0367564031, 0.0494637366, 0.0854866887, 0.1216957710, 0.2178057440, 0.3139171110, 0.5690302600, 0.8241426520, 1.5013032800, 2.1784683100", \
                        "0.0242176259, 0.0288595359, 0.0328067734, 0.0420141119, 0.0529588681, 0.0859335505, 0.1216938090, 0.2178054180, 0.3139171030, 0.5690302010, 0.8241426940, 1.5013033100, 2.1784685700", \
                        "0.0295597332, 0.0348959173, 0.0394479679, 0.0493089109, 0.0587817033, 0.0888005122, 0.1223907080, 0.2178050700, 0.3139158260, 0.5690298310, 0.8241427380, 1.5013032600, 2.1784685800", \
                        "0.0403331484, 0.0472626493, 0.0530530664, 0.0655376706, 0.0759319389, 0.1009853050, 0.1302459350, 0.2185708820, 0.3139171060, 0.5690301440, 0.8241429200, 1.5013032800, 2.1784684800", \
                        "0.0494795112, 0.0579833774, 0.0649686746, 0.0797397596, 0.0917030783, 0.1175261020, 0.1432068630, 0.2242962050, 0.3147942430, 0.5690303120, 0.8241422070, 1.5013030800, 2.1784683500", \
                        "0.0670378545, 0.0786487940, 0.0881839478, 0.1079991220, 0.1235591590, 0.1559030740, 0.1822513940, 0.2503044930, 0.3302179980, 0.5695147570, 0.8241423690, 1.5013032300, 2.1784685300", \
                        "0.0819132433, 0.0959658083, 0.1076533500, 0.1320480440, 0.1510397980, 0.1895778430, 0.2200554410, 0.2864890780, 0.3575347730, 0.5792093590, 0.8244683830, 1.5013032600, 2.1784685900", \
                        "0.1116185550, 0.1296898940, 0.1451305370, 0.1781781760, 0.2041741000, 0.2561769410, 0.2959207370, 0.3774561480, 0.4437477230, 0.6318314390, 0.8513780140, 1.5013033000, 2.1784685000", \
                        "0.1382892320, 0.1591518820, 0.1772821150, 0.2169156720, 0.2486865730, 0.3127254390, 0.3612411550, 0.4582385880, 0.5346301820, 0.7090332370, 0.9066045220, 1.5138578700, 2.1784684800");
                }
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0122646250, 0.0147136865, 0.0170384604, 0.0229677922, 0.0287452629, 0.0438603696, 0.0588766685, 0.0986282333, 0.1383391350, 0.2437059750, 0.3490546250, 0.6286709740, 0.9082828840", \
                        "0.0144631258, 0.0169071016, 0.0192531334, 0.0252319584, 0.0310520261, 0.0462250186, 0.0612708035, 0.1010564840, 0.1407804720, 0.2461585330, 0.3515121150, 0.6311333020, 0.9107471340", \
                        "0.0163589056, 0.0192075618, 0.0215493090, 0.0275486041, 0.0333939133, 0.0486113590, 0.0636791161, 0.1034902050, 0.1432253030, 0.2486154040, 0.3539736760, 0.6335995740, 0.9132152160", \
                        "0.0195015020, 0.0232067138, 0.0263336368, 0.0330358458, 0.0388897783, 0.0541553485, 0.0692577850, 0.1091188330, 0.1488757140, 0.2542897850, 0.3596574560, 0.6392934610, 0.9189129510", \
                        "0.0218017748, 0.0262098615, 0.0299430871, 0.0379862827, 0.0444889464, 0.0597528407, 0.0748713037, 0.1147609710, 0.1545342900, 0.2599671150, 0.3653429760, 0.6449874720, 0.9246103210", \
                        "0.0253648108, 0.0311433871, 0.0360183020, 0.0465493712, 0.0550483647, 0.0728210696, 0.0879253546, 0.1278225790, 0.1676116690, 0.2730696450, 0.3784573630, 0.6581152060, 0.9377436060", \
                        "0.0275517712, 0.0344745290, 0.0403221342, 0.0529144063, 0.0630832280, 0.0842924847, 0.1011055220, 0.1409617740, 0.1807389450, 0.2861961790, 0.3915874030, 0.6712505920, 0.9508814740", \
                        "0.0299092430, 0.0390137860, 0.0466972552, 0.0632416854, 0.0765752438, 0.1043454960, 0.1262748690, 0.1715124400, 0.2111798430, 0.3165488670, 0.4219158370, 0.7015609670, 0.9811868520", \
                        "0.0301550282, 0.0410692968, 0.0502862869, 0.0701197626, 0.0861038847, 0.1193427990, 0.1455476930, 0.1994278630, 0.2418534790, 0.3470302120, 0.4523312720, 0.7319175250, 1.0115234500", \
                        "0.0266727181, 0.0409840480, 0.0530734215, 0.0791314374, 0.1001510070, 0.1438245920, 0.1781906490, 0.2486028000, 0.3037016160, 0.4177486880, 0.5227604050, 0.8020655850, 1.0815703000", \
                        "0.0201346796, 0.0371996368, 0.0516306245, 0.0827890781, 0.1079557420, 0.1603020920, 0.2014761260, 0.2857087110, 0.3514587030, 0.4859824400, 0.5936114980, 0.8724516890, 1.1517816800", \
                        "-0.0006420150, 0.0214518226, 0.0401955307, 0.0807994305, 0.1137080900, 0.1823703920, 0.2364700650, 0.3470718110, 0.4331953930, 0.6086262130, 0.7455295590, 1.0355612200, 1.3142320700", \
                        "-0.0256588137, 0.0004093479, 0.0225950882, 0.0708004327, 0.1099806890, 0.1919582900, 0.2567027920, 0.3892137840, 0.4923542010, 0.7020325310, 0.8651798770, 1.1986767800, 1.4774992300");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0061625012, 0.0089626402, 0.0117703793, 0.0192049121, 0.0266127591, 0.0463342160, 0.0660424869, 0.1183622940, 0.1706881370, 0.3095833180, 0.4484782310, 0.8171617080, 1.1858475500", \
                        "0.0067134650, 0.0091479580, 0.0117668051, 0.0192118835, 0.0266369344, 0.0463341623, 0.0660403430, 0.1183596820, 0.1706855670, 0.3095814280, 0.4484796700, 0.8171615460, 1.1858477600", \
                        "0.0080093019, 0.0100923264, 0.0124235832, 0.0192790140, 0.0266114643, 0.0463245950, 0.0660324477, 0.1183616450, 0.1706886120, 0.3095833720, 0.4484796590, 0.8171619800, 1.1858475600", \
                        "0.0107972727, 0.0132600266, 0.0153099047, 0.0209971640, 0.0274779874, 0.0463322935, 0.0660413317, 0.1183599340, 0.1706887200, 0.3095823640, 0.4484785860, 0.8171622330, 1.1858473300", \
                        "0.0132143530, 0.0160735242, 0.0185287201, 0.0239547024, 0.0296845350, 0.0470585560, 0.0660475564, 0.1183634950, 0.1706876980, 0.3095832400, 0.4484789470, 0.8171619290, 1.1858478500", \
                        "0.0181499163, 0.0217919427, 0.0248908939, 0.0316717786, 0.0373504064, 0.0518843050, 0.0687033856, 0.1183760600, 0.1706866450, 0.3095828790, 0.4484787460, 0.8171622120, 1.1858476400", \
                        "0.0225335283, 0.0268649910, 0.0305115460, 0.0384216147, 0.0449390095, 0.0592203374, 0.0741470351, 0.1201399390, 0.1707034870, 0.3095831530, 0.4484798490, 0.8171616360, 1.1858476900", \
                        "0.0312919117, 0.0370179748, 0.0417601663, 0.0519241175, 0.0601598488, 0.0777498015, 0.0921898331, 0.1310541140, 0.1762060220, 0.3095830030, 0.4484798200, 0.8171615320, 1.1858477300", \
                        "0.0389940534, 0.0458876415, 0.0515841156, 0.0636783613, 0.0734199585, 0.0939549117, 0.1105957050, 0.1475205280, 0.1880131810, 0.3123072090, 0.4484796110, 0.8171622160, 1.1858474200", \
                        "0.0546566858, 0.0637177163, 0.0712170910, 0.0871078446, 0.0997916643, 0.1261674620, 0.1471991870, 0.1916023930, 0.2280006810, 0.3345604770, 0.4574840130, 0.8171620200, 1.1858473000", \
                        "0.0686804534, 0.0794825169, 0.0884652534, 0.1075138510, 0.1226937360, 0.1540948590, 0.1789223710, 0.2307309670, 0.2725068930, 0.3697860680, 0.4812967160, 0.8197658620, 1.1858477000", \
                        "0.0977325745, 0.1117447330, 0.1234664550, 0.1484482220, 0.1684011310, 0.2095452450, 0.2418155020, 0.3082534720, 0.3609361170, 0.4720291150, 0.5666217370, 0.8615370890, 1.1974299700", \
                        "0.1242751420, 0.1408080370, 0.1547337340, 0.1845608610, 0.2084480520, 0.2577512400, 0.2963459340, 0.3753182370, 0.4374041480, 0.5667631030, 0.6712003800, 0.9343737490, 1.2424054200");
                }
            }
        }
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
            capacitance : 0.0015415871;
            direction : input;
            fall_capacitance : 0.0015415749;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015415992;
        }
        pin ("D") {
            capacitance : 0.0015414657;
            direction : input;
            fall_capacitance : 0.0015414026;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015415288;
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("kerf_constraint_8_8") {
                    index_1("0.0100000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0220146905, 0.0503881841, 0.0813485174, 0.0981796384, 0.1106614630, 0.1278319350, 0.1384192890, 0.1479012790", \
                        "-0.0204167664, 0.0068761922, 0.0380131481, 0.0551834585, 0.0679287903, 0.0855367540, 0.0964677887, 0.1064236190", \
                        "-0.0815780173, -0.0544338083, -0.0242815778, -0.0072306884, 0.0057314079, 0.0238184922, 0.0351711148, 0.0458128899", \
                        "-0.1219930620, -0.0948574406, -0.0647821550, -0.0479716349, -0.0352370374, -0.0172705742, -0.0058196594, 0.0051631135", \
                        "-0.1569596650, -0.1300513790, -0.1001553790, -0.0833837014, -0.0707731631, -0.0530865997, -0.0417383956, -0.0307400757", \
                        "-0.2158406290, -0.1899620340, -0.1612674210, -0.1447020220, -0.1322118560, -0.1148678760, -0.1038434680, -0.0931055920", \
                        "-0.2650017110, -0.2403306010, -0.2133979040, -0.1974434610, -0.1852220490, -0.1680753380, -0.1572076780, -0.1466742860", \
                        "-0.3476092260, -0.3245404620, -0.3005690780, -0.2861085410, -0.2747214680, -0.2583417990, -0.2478189370, -0.2375091790");
                }
                fall_constraint ("kerf_constraint_8_8") {
                    index_1("0.0100000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0626342569, 0.1025369940, 0.1590615990, 0.1961891990, 0.2287780820, 0.2857112180, 0.3356467850, 0.4235769090", \
                        "0.0309943592, 0.0705215766, 0.1257844640, 0.1620322810, 0.1938556940, 0.2494388580, 0.2983504200, 0.3847692810", \
                        "-0.0084703714, 0.0307501971, 0.0852523239, 0.1206800220, 0.1517646430, 0.2060502040, 0.2537841050, 0.3380903390", \
                        "-0.0360572359, 0.0033041882, 0.0576930608, 0.0927425794, 0.1234731700, 0.1771012400, 0.2242650300, 0.3075416770", \
                        "-0.0607165944, -0.0213203563, 0.0330209421, 0.0678333262, 0.0982934434, 0.1514209720, 0.1981287080, 0.2806077420", \
                        "-0.1042120810, -0.0648861974, -0.0106384019, 0.0239081639, 0.0539964191, 0.1064147970, 0.1524304870, 0.2336303640", \
                        "-0.1424884760, -0.1032086230, -0.0490222739, -0.0146360771, 0.0153016564, 0.0672479485, 0.1128241990, 0.1931300910", \
                        "-0.2100680030, -0.1708628780, -0.1167762290, -0.0824830061, -0.0527884033, -0.0012608448, 0.0438314290, 0.1232452460");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("kerf_constraint_8_8") {
                    index_1("0.0100000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0277368138, 0.0036748998, -0.0168892538, -0.0270850575, -0.0336316486, -0.0401077859, -0.0410830914, -0.0333193631", \
                        "0.0671298110, 0.0425058480, 0.0219891777, 0.0118842892, 0.0051526667, -0.0020796212, -0.0038650217, 0.0021587680", \
                        "0.1228566850, 0.0988000181, 0.0779762629, 0.0673671811, 0.0601403242, 0.0517862084, 0.0485784188, 0.0515872008", \
                        "0.1586513120, 0.1351776270, 0.1145516740, 0.1037059340, 0.0962003995, 0.0872841564, 0.0834896746, 0.0851051367", \
                        "0.1894782800, 0.1664722540, 0.1461326270, 0.1352254800, 0.1275347290, 0.1182105850, 0.1140239700, 0.1147373430", \
                        "0.2424632590, 0.2201207250, 0.2003449900, 0.1895470270, 0.1817075320, 0.1718979130, 0.1671475470, 0.1666966100", \
                        "0.2884514960, 0.2665700470, 0.2472518950, 0.2366696170, 0.2288237780, 0.2187590350, 0.2136649250, 0.2124159030", \
                        "0.3687473320, 0.3474721930, 0.3289000490, 0.3186328170, 0.3109647350, 0.3007143170, 0.2952069210, 0.2929481680");
                }
                fall_constraint ("kerf_constraint_8_8") {
                    index_1("0.0100000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0319155896, -0.0714276468, -0.1226480110, -0.1556423570, -0.1841114400, -0.2328752730, -0.2751245050, -0.3491252050", \
                        "-0.0013556599, -0.0401932753, -0.0909592825, -0.1237488210, -0.1521159120, -0.2007367060, -0.2426985910, -0.3158854340", \
                        "0.0363435977, -0.0028356935, -0.0539263794, -0.0866149459, -0.1149549990, -0.1637111280, -0.2059107100, -0.2791491610", \
                        "0.0610409522, 0.0218167805, -0.0296791064, -0.0624317105, -0.0908404047, -0.1397683510, -0.1822004580, -0.2559184410", \
                        "0.0829405966, 0.0436764422, -0.0080839932, -0.0409439178, -0.0693879928, -0.1184473340, -0.1610333000, -0.2351174550", \
                        "0.1220104760, 0.0827639989, 0.0306021317, -0.0023763792, -0.0308993269, -0.0801290943, -0.1228637360, -0.1974022980", \
                        "0.1572647760, 0.1179753900, 0.0656330464, 0.0325991235, 0.0039658907, -0.0453265076, -0.0881588118, -0.1629443350", \
                        "0.2210177960, 0.1816440040, 0.1290914240, 0.0959408400, 0.0672561761, 0.0177991213, -0.0251511966, -0.1001929330");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.1748760000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.1837919940, 0.1888397920, 0.1934617390, 0.2046749840, 0.2150609040, 0.2413432140, 0.2671276740, 0.3349992260, 0.4025936670, 0.5817074570, 0.7606949870, 1.2356608000, 1.7105849000", \
                        "0.1864372290, 0.1914836740, 0.1961079970, 0.2073208530, 0.2177039410, 0.2439879580, 0.2697726300, 0.3376422280, 0.4052408110, 0.5843516180, 0.7633381790, 1.2383067900, 1.7132307700", \
                        "0.1892026260, 0.1942443520, 0.1988660840, 0.2100817150, 0.2204659530, 0.2467475350, 0.2725315890, 0.3404009850, 0.4080002990, 0.5871109560, 0.7660989440, 1.2410659800, 1.7159918200", \
                        "0.1958155770, 0.2008587460, 0.2054781020, 0.2166940730, 0.2270797430, 0.2533619200, 0.2791468510, 0.3470166790, 0.4146149030, 0.5937247010, 0.7727127740, 1.2476804900, 1.7226050300", \
                        "0.2026006700, 0.2076473430, 0.2122693180, 0.2234830770, 0.2338690740, 0.2601515910, 0.2859359510, 0.3538064840, 0.4214031740, 0.6005152360, 0.7795014980, 1.2544683400, 1.7293937600", \
                        "0.2185028340, 0.2235515230, 0.2281761650, 0.2393887480, 0.2497723770, 0.2760536490, 0.3018386010, 0.3697113940, 0.4373075430, 0.6164190720, 0.7954041660, 1.2703720900, 1.7452959500", \
                        "0.2341691670, 0.2392145690, 0.2438386330, 0.2550503950, 0.2654358880, 0.2917198250, 0.3175043730, 0.3853739260, 0.4529721060, 0.6320836630, 0.8110690000, 1.2860362900, 1.7609608300", \
                        "0.2669049950, 0.2719492170, 0.2765725380, 0.2877865730, 0.2981710260, 0.3244526930, 0.3502371800, 0.4181082630, 0.4857040240, 0.6648152230, 0.8438006260, 1.3187690000, 1.7936935000", \
                        "0.2948155490, 0.2998590530, 0.3044820220, 0.3156938850, 0.3260792690, 0.3523617990, 0.3781446520, 0.4460132120, 0.5136094910, 0.6927225370, 0.8717057470, 1.3466731100, 1.8215976600", \
                        "0.3483330480, 0.3533784050, 0.3579978970, 0.3692110100, 0.3795964440, 0.4058789530, 0.4316622010, 0.4995295940, 0.5671238190, 0.7462323790, 0.9252180090, 1.4001844600, 1.8751090200", \
                        "0.3930430570, 0.3980880020, 0.4027054200, 0.4139177280, 0.4243019210, 0.4505846660, 0.4763699730, 0.5442360330, 0.6118293980, 0.7909354050, 0.9699199820, 1.4448862200, 1.9198108200", \
                        "0.4781208120, 0.4831575280, 0.4877761440, 0.4989885140, 0.5093703670, 0.5356512780, 0.5614321120, 0.6292967410, 0.6968912560, 0.8759991530, 1.0549829300, 1.5299486900, 2.0048729700", \
                        "0.5494347560, 0.5544716090, 0.5590848770, 0.5702949120, 0.5806767330, 0.6069570120, 0.6327370640, 0.7005985020, 0.7681928900, 0.9472991850, 1.1262833700, 1.6012489800, 2.0761732800");
                }
                rise_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0166504965, 0.0216274200, 0.0264903775, 0.0392441471, 0.0521220520, 0.0870792538, 0.1227732550, 0.2185309860, 0.3145723640, 0.5696491420, 0.8247564240, 1.5019115300, 2.1790786600", \
                        "0.0166502253, 0.0216159447, 0.0265075911, 0.0392431892, 0.0521282808, 0.0870808188, 0.1227751430, 0.2185335850, 0.3145741050, 0.5696477620, 0.8247568650, 1.5019096000, 2.1790786500", \
                        "0.0166301222, 0.0216058037, 0.0265008359, 0.0392568803, 0.0521217235, 0.0870857331, 0.1227749140, 0.2185318570, 0.3145750120, 0.5696490950, 0.8247557670, 1.5019097400, 2.1790785600", \
                        "0.0166299999, 0.0215972199, 0.0265049264, 0.0392575364, 0.0521213762, 0.0870856963, 0.1227730860, 0.2185283210, 0.3145761620, 0.5696492210, 0.8247568630, 1.5019165500, 2.1790787500", \
                        "0.0166545062, 0.0216236853, 0.0265032291, 0.0392465500, 0.0521223292, 0.0870847990, 0.1227731800, 0.2185326550, 0.3145759370, 0.5696482860, 0.8247566330, 1.5019168800, 2.1790784300", \
                        "0.0166250041, 0.0216021686, 0.0265073136, 0.0392530963, 0.0521253840, 0.0870806465, 0.1227715780, 0.2185319450, 0.3145766660, 0.5696484980, 0.8247568510, 1.5019151600, 2.1790784500", \
                        "0.0166527164, 0.0216079774, 0.0265058740, 0.0392498257, 0.0521240123, 0.0870845724, 0.1227730790, 0.2185312830, 0.3145748400, 0.5696490450, 0.8247559920, 1.5019160600, 2.1790785300", \
                        "0.0165987163, 0.0215884135, 0.0265008226, 0.0392539055, 0.0521201786, 0.0870844735, 0.1227753890, 0.2185321850, 0.3145746050, 0.5696473450, 0.8247564040, 1.5019157200, 2.1790784100", \
                        "0.0166004047, 0.0215872475, 0.0264944062, 0.0392421714, 0.0521195481, 0.0870815339, 0.1227717150, 0.2185316050, 0.3145755850, 0.5696484550, 0.8247550330, 1.5019166400, 2.1790783600", \
                        "0.0166087530, 0.0215913856, 0.0264826957, 0.0392332341, 0.0521168071, 0.0870788775, 0.1227719370, 0.2185310730, 0.3145735790, 0.5696473860, 0.8247561400, 1.5019158500, 2.1790786300", \
                        "0.0165997903, 0.0215798787, 0.0264756112, 0.0392354308, 0.0521112071, 0.0870721751, 0.1227696920, 0.2185317640, 0.3145743110, 0.5696467580, 0.8247546050, 1.5019157500, 2.1790787500", \
                        "0.0165916000, 0.0215931511, 0.0264538076, 0.0392181156, 0.0520985105, 0.0870657253, 0.1227654120, 0.2185288450, 0.3145723100, 0.5696472220, 0.8247557040, 1.5019156600, 2.1790784900", \
                        "0.0165758878, 0.0215295377, 0.0264318436, 0.0392115235, 0.0520894945, 0.0870666640, 0.1227651320, 0.2185266950, 0.3145715810, 0.5696427850, 0.8247543760, 1.5019158600, 2.1790785600");
                }
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.1510921390, 0.1555394290, 0.1594352800, 0.1680739080, 0.1753969420, 0.1924412450, 0.2081868570, 0.2484507700, 0.2882494250, 0.3936604540, 0.4989766750, 0.7776869000, 1.0548559800", \
                        "0.1537726850, 0.1582208850, 0.1621204660, 0.1707556430, 0.1780775570, 0.1951208950, 0.2108684840, 0.2511324930, 0.2909306480, 0.3963415100, 0.5016603820, 0.7803943380, 1.0575994400", \
                        "0.1565502460, 0.1609977370, 0.1648941980, 0.1735342100, 0.1808552150, 0.1978984030, 0.2136459170, 0.2539088080, 0.2937083500, 0.3991193040, 0.5044401500, 0.7831970500, 1.0604381800", \
                        "0.1631789650, 0.1676223840, 0.1715207120, 0.1801574930, 0.1874785190, 0.2045233560, 0.2202702210, 0.2605343440, 0.3003331110, 0.4057446700, 0.5110699260, 0.7898769980, 1.0672004200", \
                        "0.1699672680, 0.1744116830, 0.1783074890, 0.1869460920, 0.1942672680, 0.2113124990, 0.2270592770, 0.2673226060, 0.3071211410, 0.4125339870, 0.5178630500, 0.7967172530, 1.0741215600", \
                        "0.1858979500, 0.1903427810, 0.1942437970, 0.2028790540, 0.2102016420, 0.2272441270, 0.2429928010, 0.2832567850, 0.3230553880, 0.4284676920, 0.5338050740, 0.8127595370, 1.0903383800", \
                        "0.2017741290, 0.2062222660, 0.2101199810, 0.2187567950, 0.2260786570, 0.2431239130, 0.2588722570, 0.2991352740, 0.3389351680, 0.4443483820, 0.5496919180, 0.8287335750, 1.1064760600", \
                        "0.2354830000, 0.2399270300, 0.2438258200, 0.2524625880, 0.2597848830, 0.2768317980, 0.2925819190, 0.3328466900, 0.3726467760, 0.4780610630, 0.5834146020, 0.8626181520, 1.1406959700", \
                        "0.2642747560, 0.2687288430, 0.2726321770, 0.2812735410, 0.2885962900, 0.3056484210, 0.3213999800, 0.3616674580, 0.4014686430, 0.5068837820, 0.6122421150, 0.8915653990, 1.1699224500", \
                        "0.3198924480, 0.3243483600, 0.3282494230, 0.3369018280, 0.3442284150, 0.3612871280, 0.3770432170, 0.4173164290, 0.4571194080, 0.5625369880, 0.6679005760, 0.9473869780, 1.2262200500", \
                        "0.3665219200, 0.3709756600, 0.3748773410, 0.3835336500, 0.3908669890, 0.4079336560, 0.4236955530, 0.4639758910, 0.5037810470, 0.6091985460, 0.7145643280, 0.9941288120, 1.2732644100", \
                        "0.4556152750, 0.4600875370, 0.4640020980, 0.4726651780, 0.4800089200, 0.4970942690, 0.5128680180, 0.5531629020, 0.5929727790, 0.6983950320, 0.8037619390, 1.0833838300, 1.3628498800", \
                        "0.5306420870, 0.5351182150, 0.5390347680, 0.5477098460, 0.5550600110, 0.5721613420, 0.5879439700, 0.6282523780, 0.6680682430, 0.7734947470, 0.8788625170, 1.1584950900, 1.4380670200");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0136298433, 0.0169226396, 0.0198289753, 0.0268364496, 0.0335145543, 0.0513846215, 0.0698212641, 0.1204613780, 0.1721593460, 0.3106709240, 0.4495302000, 0.8182110060, 1.1868981300", \
                        "0.0136184429, 0.0169160041, 0.0198348806, 0.0268198047, 0.0335015446, 0.0513717353, 0.0698210761, 0.1204613940, 0.1721587950, 0.3106710400, 0.4495294540, 0.8182109250, 1.1868982300", \
                        "0.0136202204, 0.0169231059, 0.0198311860, 0.0268394758, 0.0335066991, 0.0513772075, 0.0698299061, 0.1204557920, 0.1721592070, 0.3106710620, 0.4495294970, 0.8182109220, 1.1868982900", \
                        "0.0136301125, 0.0169248363, 0.0198333187, 0.0268286719, 0.0335161336, 0.0513850622, 0.0698278101, 0.1204610580, 0.1721594240, 0.3106707700, 0.4495301550, 0.8182110150, 1.1868982300", \
                        "0.0136456959, 0.0169214303, 0.0198291460, 0.0268241835, 0.0335120010, 0.0513854897, 0.0698223014, 0.1204577110, 0.1721594830, 0.3106687980, 0.4495302300, 0.8182109130, 1.1868982200", \
                        "0.0136461687, 0.0169174015, 0.0198344867, 0.0268390325, 0.0335075330, 0.0513783400, 0.0698219801, 0.1204599530, 0.1721596560, 0.3106710630, 0.4495287380, 0.8182107110, 1.1868978400", \
                        "0.0136292470, 0.0169161004, 0.0198374810, 0.0268249599, 0.0335186649, 0.0513726488, 0.0698349948, 0.1204583110, 0.1721592860, 0.3106701180, 0.4495295410, 0.8182110320, 1.1868977500", \
                        "0.0136497747, 0.0169387333, 0.0198415947, 0.0268359961, 0.0335246689, 0.0513927860, 0.0698359917, 0.1204632980, 0.1721604350, 0.3106692070, 0.4495297970, 0.8182108240, 1.1868979900", \
                        "0.0136564246, 0.0169601554, 0.0198733775, 0.0268753016, 0.0335451620, 0.0513964667, 0.0698465613, 0.1204616700, 0.1721625790, 0.3106701000, 0.4495303240, 0.8182101460, 1.1868978400", \
                        "0.0136953874, 0.0169923042, 0.0199046009, 0.0269124508, 0.0335640611, 0.0514276738, 0.0698542932, 0.1204753750, 0.1721656630, 0.3106723690, 0.4495309670, 0.8182107800, 1.1868979900", \
                        "0.0137430013, 0.0170382175, 0.0199430953, 0.0269413543, 0.0336003560, 0.0514526851, 0.0698806718, 0.1204825590, 0.1721700820, 0.3106716900, 0.4495304230, 0.8182106980, 1.1868974500", \
                        "0.0138197041, 0.0171123364, 0.0200200960, 0.0270031108, 0.0336682417, 0.0514987746, 0.0699240623, 0.1205085520, 0.1721866760, 0.3106754170, 0.4495310140, 0.8182105100, 1.1868980100", \
                        "0.0138812040, 0.0171676828, 0.0200650804, 0.0270518302, 0.0337107954, 0.0515395560, 0.0699466205, 0.1205311540, 0.1722014460, 0.3106827840, 0.4495339270, 0.8182110170, 1.1868978300");
                }
            }
        }
    }
}
