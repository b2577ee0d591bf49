library ("kerf_sky130__tt_025C_1v80__kerf__inv_1") {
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
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015417379;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 0.1191355517;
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
}
