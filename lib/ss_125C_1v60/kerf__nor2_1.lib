library ("kerf_sky130__ss_125C_1v60__kerf__nor2_1") {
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
    cell ("kerf__nor2_1") {
        area : 5.0048000000;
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
            capacitance : 0.0023603923;
            direction : input;
            fall_capacitance : 0.0023601247;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023606598;
        }
        pin ("B") {
            capacitance : 0.0024070877;
            direction : input;
            fall_capacitance : 0.0024068184;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0024073569;
        }
        pin ("Y") {
            direction : output;
            function : "!(A|B)";
            max_capacitance : 0.0886116369;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0442514477, 0.0495815026, 0.0547976136, 0.0683639907, 0.0817592386, 0.1170614880, 0.1522357720, 0.2454418180, 0.3385787720, 0.5857103540, 0.8327550430, 1.4875401600, 2.1405447600", \
                        "0.0471508873, 0.0525205591, 0.0577663893, 0.0714045623, 0.0848462752, 0.1202158790, 0.1554221110, 0.2486671550, 0.3418195910, 0.5889679000, 0.8360170520, 1.4908209600, 2.1438480900", \
                        "0.0501589837, 0.0555329789, 0.0607946270, 0.0744724215, 0.0879476363, 0.1233728090, 0.1586087810, 0.2518877630, 0.3450552580, 0.5922207780, 0.8392793040, 1.4941020500, 2.1471506600", \
                        "0.0570967421, 0.0624519286, 0.0677186801, 0.0814276016, 0.0949490058, 0.1304614160, 0.1657523600, 0.2591055910, 0.3523079940, 0.5995152560, 0.8465953100, 1.5014694500, 2.1545738000", \
                        "0.0637621013, 0.0691096811, 0.0743593458, 0.0880654130, 0.1015998970, 0.1371620460, 0.1724914480, 0.2659058320, 0.3591399930, 0.6063880260, 0.8534907310, 1.5084166500, 2.1615765000", \
                        "0.0779035365, 0.0834923449, 0.0888106410, 0.1025193820, 0.1160428850, 0.1516357260, 0.1870145100, 0.2805261330, 0.3738179050, 0.6211441720, 0.8682898210, 1.5233237200, 2.1766073000", \
                        "0.0893300271, 0.0958219912, 0.1019152220, 0.1163429040, 0.1299061430, 0.1654930010, 0.2008906650, 0.2944606540, 0.3877947670, 0.6351829710, 0.8823640630, 1.5374910400, 2.1908855100", \
                        "0.1114911180, 0.1193338930, 0.1265670080, 0.1439535320, 0.1596931480, 0.1966804610, 0.2321038960, 0.3257568440, 0.4191620490, 0.6666649150, 0.9139141040, 1.5692266000, 2.2228557700", \
                        "0.1297485210, 0.1391026540, 0.1475692250, 0.1674790470, 0.1851641730, 0.2264754580, 0.2629419420, 0.3566929590, 0.4501606110, 0.6977652870, 0.9450758200, 1.6005536000, 2.2543995500", \
                        "0.1622388250, 0.1752100780, 0.1867209830, 0.2128611450, 0.2351491200, 0.2851625120, 0.3283047230, 0.4275162130, 0.5211879680, 0.7690563180, 1.0165103800, 1.6723331300, 2.3266318700", \
                        "0.1864090640, 0.2027972090, 0.2172558680, 0.2496861880, 0.2767630990, 0.3355644730, 0.3848023610, 0.4954088880, 0.5918469690, 0.8400939860, 1.0877165900, 1.7438624000, 2.3985617200", \
                        "0.2253056370, 0.2486678610, 0.2692074670, 0.3149089220, 0.3525253160, 0.4316891030, 0.4949638000, 0.6303087090, 0.7438215670, 1.0031303800, 1.2513317300, 1.9082569700, 2.5637390800", \
                        "0.2519977650, 0.2812478910, 0.3069698840, 0.3641711510, 0.4111472210, 0.5092772730, 0.5864194960, 0.7460452690, 0.8757177900, 1.1625436500, 1.4142826800, 2.0721869500, 2.7283436300");
                }
                rise_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0293547519, 0.0360996225, 0.0428683914, 0.0608675399, 0.0788732693, 0.1266440140, 0.1743652670, 0.3009282720, 0.4274376470, 0.7631755820, 1.0988877200, 1.9899567800, 2.8810212700", \
                        "0.0293828349, 0.0361103275, 0.0428748784, 0.0608683052, 0.0788713595, 0.1266464540, 0.1743657950, 0.3009281930, 0.4274373720, 0.7631753510, 1.0988878000, 1.9899566000, 2.8810212800", \
                        "0.0293948782, 0.0361187066, 0.0428827225, 0.0608691826, 0.0788745963, 0.1266464240, 0.1743664200, 0.3009257840, 0.4274375890, 0.7631762170, 1.0988870800, 1.9899566400, 2.8810211500", \
                        "0.0294519346, 0.0361643514, 0.0429106222, 0.0608833063, 0.0788802699, 0.1266422140, 0.1743664860, 0.3009283180, 0.4274367260, 0.7631759440, 1.0988874700, 1.9899569100, 2.8810213200", \
                        "0.0296583796, 0.0362833458, 0.0429998170, 0.0609089865, 0.0788955710, 0.1266482360, 0.1743667710, 0.3009272120, 0.4274376830, 0.7631761700, 1.0988870600, 1.9899566200, 2.8810213400", \
                        "0.0322246511, 0.0382752658, 0.0444619285, 0.0614274270, 0.0790885185, 0.1266656730, 0.1743683620, 0.3009270380, 0.4274364440, 0.7631762020, 1.0988872700, 1.9899568400, 2.8810213400", \
                        "0.0365716002, 0.0421212668, 0.0479268732, 0.0640338516, 0.0807288423, 0.1268355530, 0.1743826200, 0.3009277750, 0.4274374840, 0.7631754060, 1.0988877900, 1.9899569100, 2.8810213200", \
                        "0.0461576249, 0.0523229657, 0.0583918990, 0.0733998524, 0.0885137427, 0.1314121720, 0.1763413510, 0.3009369160, 0.4274368640, 0.7631762020, 1.0988876700, 1.9899568600, 2.8810213400", \
                        "0.0556046716, 0.0619380380, 0.0681844373, 0.0842738661, 0.0996557991, 0.1393872800, 0.1821535060, 0.3021705080, 0.4274421160, 0.7631762030, 1.0988874300, 1.9899566600, 2.8810213300", \
                        "0.0781342515, 0.0848413435, 0.0914411584, 0.1083538990, 0.1245090900, 0.1651507790, 0.2036065290, 0.3143774290, 0.4327765870, 0.7631761950, 1.0988874100, 1.9899568000, 2.8810212900", \
                        "0.1006675730, 0.1077895600, 0.1147823570, 0.1325402270, 0.1493622710, 0.1912832030, 0.2310198160, 0.3343645570, 0.4465650990, 0.7654858550, 1.0988874500, 1.9899569000, 2.8810212900", \
                        "0.1507850980, 0.1588948170, 0.1668364620, 0.1868035690, 0.2053697450, 0.2504785740, 0.2923189680, 0.3967273230, 0.4973381560, 0.7916267600, 1.1081082500, 1.9899568700, 2.8810212100", \
                        "0.1978605550, 0.2068223950, 0.2156800040, 0.2379791700, 0.2585391900, 0.3074736530, 0.3517786690, 0.4600149860, 0.5624190980, 0.8361806110, 1.1367665600, 1.9919632000, 2.8810213400");
                }
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0469188532, 0.0511887450, 0.0553178125, 0.0659230434, 0.0762208225, 0.1028654540, 0.1290537820, 0.1977772060, 0.2660609500, 0.4466563220, 0.6269149310, 1.1049105100, 1.5826751500", \
                        "0.0491159244, 0.0534109663, 0.0575690939, 0.0682199306, 0.0785453581, 0.1052354680, 0.1314457850, 0.2001949990, 0.2684902580, 0.4490983380, 0.6293620230, 1.1073631800, 1.5851299100", \
                        "0.0514690761, 0.0557832161, 0.0599692574, 0.0706619699, 0.0810183375, 0.1077565060, 0.1339934670, 0.2027764160, 0.2710866160, 0.4517108330, 0.6319810690, 1.1099887600, 1.5877581900", \
                        "0.0571231868, 0.0614872603, 0.0657066714, 0.0764968244, 0.0869150532, 0.1137641420, 0.1400621790, 0.2089271780, 0.2772749330, 0.4579416280, 0.6382292210, 1.1162551600, 1.5940315900", \
                        "0.0630210907, 0.0674078362, 0.0716477022, 0.0824869113, 0.0929571716, 0.1198924500, 0.1462468050, 0.2151886020, 0.2835737300, 0.4642834820, 0.6445891640, 1.1226341300, 1.6004180900", \
                        "0.0773260156, 0.0816183358, 0.0858262599, 0.0966781157, 0.1071946170, 0.1342503730, 0.1606926990, 0.2297753270, 0.2982342450, 0.4790342430, 0.6593789980, 1.1374663300, 1.6152671000", \
                        "0.0916615702, 0.0963174859, 0.1006462470, 0.1112847050, 0.1217391580, 0.1488117300, 0.1752982220, 0.2444690810, 0.3129829370, 0.4938563010, 0.6742348440, 1.1523599700, 1.6301761300", \
                        "0.1186212670, 0.1246566170, 0.1302461270, 0.1436512360, 0.1555257120, 0.1829392460, 0.2093707440, 0.2785879200, 0.3471620490, 0.5281406860, 0.7085753310, 1.1867683200, 1.6646134900", \
                        "0.1405730180, 0.1477460210, 0.1544179490, 0.1704152940, 0.1846005630, 0.2167252170, 0.2439007020, 0.3129696080, 0.3815290920, 0.5625333750, 0.7429952640, 1.2212293300, 1.6990943300", \
                        "0.1809960960, 0.1903597480, 0.1991003510, 0.2200867890, 0.2387178920, 0.2809340380, 0.3164510710, 0.3930015550, 0.4613112960, 0.6421314910, 0.8225581840, 1.3007914100, 1.7786680200", \
                        "0.2132109060, 0.2244254460, 0.2349020290, 0.2600832620, 0.2824662110, 0.3331837490, 0.3758331970, 0.4675923750, 0.5417357270, 0.7221188990, 0.9023933200, 1.3805036800, 1.8583465300", \
                        "0.2708997160, 0.2856383400, 0.2994519880, 0.3327067010, 0.3622989860, 0.4294053040, 0.4858159860, 0.6069580290, 0.7045164920, 0.9077336190, 1.0873342200, 1.5647622400, 2.0423679200", \
                        "0.3154513310, 0.3331430620, 0.3497256340, 0.3897125710, 0.4253450220, 0.5062075140, 0.5742019160, 0.7201255720, 0.8374662750, 1.0811103400, 1.2733825500, 1.7496927000, 2.2268605800");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0298539801, 0.0350111035, 0.0400564550, 0.0533188221, 0.0664094892, 0.1009130450, 0.1353165300, 0.2264512350, 0.3174877480, 0.5589233350, 0.8002101510, 1.4403760100, 2.0803580400", \
                        "0.0298446768, 0.0350092423, 0.0400578532, 0.0533187081, 0.0664013534, 0.1009152310, 0.1353109510, 0.2264517270, 0.3174877410, 0.5589233390, 0.8002101300, 1.4403760300, 2.0803580600", \
                        "0.0298545312, 0.0350091145, 0.0400720769, 0.0533182033, 0.0663960895, 0.1009207940, 0.1353163860, 0.2264490410, 0.3174876950, 0.5589227350, 0.8002101540, 1.4403760100, 2.0803580500", \
                        "0.0298040434, 0.0349969992, 0.0400739727, 0.0533116237, 0.0664004548, 0.1009171680, 0.1353161670, 0.2264517260, 0.3174862310, 0.5589228040, 0.8002097810, 1.4403757200, 2.0803579400", \
                        "0.0296688538, 0.0349189012, 0.0400135603, 0.0532962430, 0.0663915656, 0.1009206110, 0.1353157850, 0.2264492780, 0.3174871010, 0.5589221590, 0.8002100100, 1.4403759600, 2.0803579900", \
                        "0.0313346847, 0.0360718688, 0.0407889053, 0.0534670548, 0.0663145841, 0.1009105380, 0.1353161150, 0.2264515280, 0.3174877570, 0.5589228730, 0.8002096440, 1.4403758300, 2.0803578600", \
                        "0.0362013818, 0.0404102139, 0.0446650591, 0.0562142976, 0.0681279771, 0.1010735910, 0.1353056000, 0.2264487640, 0.3174870580, 0.5589232100, 0.8002092290, 1.4403756700, 2.0803577300", \
                        "0.0487523271, 0.0538627275, 0.0584834562, 0.0692589015, 0.0792345351, 0.1078670660, 0.1386808630, 0.2264585080, 0.3174872570, 0.5589222630, 0.8002101900, 1.4403760000, 2.0803580400", \
                        "0.0598194257, 0.0658674996, 0.0713565420, 0.0840319874, 0.0949717783, 0.1207401890, 0.1484476600, 0.2298008750, 0.3176256870, 0.5589232970, 0.8002092950, 1.4403757600, 2.0803578200", \
                        "0.0822764917, 0.0902206953, 0.0973720149, 0.1138109500, 0.1278268920, 0.1585444260, 0.1839849110, 0.2527254920, 0.3305547380, 0.5591350340, 0.8002101470, 1.4403759400, 2.0803580200", \
                        "0.1020826120, 0.1116607400, 0.1202684030, 0.1399820130, 0.1566811810, 0.1929555060, 0.2226656100, 0.2879472510, 0.3571560890, 0.5683690470, 0.8004906250, 1.4403755000, 2.0803577700", \
                        "0.1418951880, 0.1547500260, 0.1662759820, 0.1925189140, 0.2145943950, 0.2619611660, 0.3001781490, 0.3806179260, 0.4456922220, 0.6233796800, 0.8294501250, 1.4403835500, 2.0803577300", \
                        "0.1766676040, 0.1923714860, 0.2064389800, 0.2383970100, 0.2651800600, 0.3222657640, 0.3679169080, 0.4628984460, 0.5387328250, 0.7057882410, 0.8894841850, 1.4562703100, 2.0803590200");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0306797332, 0.0363200488, 0.0417267788, 0.0555630395, 0.0690870347, 0.1045244230, 0.1397454970, 0.2329861000, 0.3261211440, 0.5732204080, 0.8202298590, 1.4749780500, 2.1279970400", \
                        "0.0325411905, 0.0382023527, 0.0436677952, 0.0576427307, 0.0712571901, 0.1068264090, 0.1421085830, 0.2354184000, 0.3285818280, 0.5757110370, 0.8227329130, 1.4775036200, 2.1305463200", \
                        "0.0347597053, 0.0403854972, 0.0458608666, 0.0599032589, 0.0735804764, 0.1092541860, 0.1445924250, 0.2379641900, 0.3311551150, 0.5783134120, 0.8253479120, 1.4801416700, 2.1332066000", \
                        "0.0405529490, 0.0460344372, 0.0514505154, 0.0655169643, 0.0792712974, 0.1151043940, 0.1505419380, 0.2440434730, 0.3372916570, 0.5845136590, 0.8315759230, 1.4864198100, 2.1395322300", \
                        "0.0468738192, 0.0521464208, 0.0574587565, 0.0714496042, 0.0852173568, 0.1211338810, 0.1566392780, 0.2502440340, 0.3435425060, 0.5908227470, 0.8379113720, 1.4928052000, 2.1459687100", \
                        "0.0593402019, 0.0661132236, 0.0720868054, 0.0857536928, 0.0994268523, 0.1353657050, 0.1709483340, 0.2647113720, 0.3581016540, 0.6054967260, 0.8526401390, 1.5076430800, 2.1609216100", \
                        "0.0692024220, 0.0773548727, 0.0845047651, 0.1005319170, 0.1140478400, 0.1498725540, 0.1854607060, 0.2792996470, 0.3727518380, 0.6202373800, 0.8674276660, 1.5225311300, 2.1759202800", \
                        "0.0871027972, 0.0980143699, 0.1075324950, 0.1286778520, 0.1461903730, 0.1839088310, 0.2193746780, 0.3131953500, 0.4067056230, 0.6543198480, 0.9015919880, 1.5568953000, 2.2105226300", \
                        "0.1010935500, 0.1143643270, 0.1259288540, 0.1515260160, 0.1726114240, 0.2173476270, 0.2537016870, 0.3473567280, 0.4408429140, 0.6884974090, 0.9358185840, 1.5912809800, 2.2451238000", \
                        "0.1255843110, 0.1433862480, 0.1589065870, 0.1932021400, 0.2213413810, 0.2805238540, 0.3275721840, 0.4267735360, 0.5200422680, 0.7675575380, 1.0148911200, 1.6705861500, 2.3248445100", \
                        "0.1441830440, 0.1656669970, 0.1844487310, 0.2260376540, 0.2601688610, 0.3317723460, 0.3884012030, 0.5050605750, 0.5997593860, 0.8469399840, 1.0941798000, 1.7499518000, 2.4045236400", \
                        "0.1761906670, 0.2043024960, 0.2290390300, 0.2842052940, 0.3297176260, 0.4253473520, 0.5007676900, 0.6548154740, 0.7749539830, 1.0308620300, 1.2776376400, 1.9331548200, 2.5881282900", \
                        "0.2002579810, 0.2335145150, 0.2629160830, 0.3288864430, 0.3836339390, 0.4992025300, 0.5905071430, 0.7766118180, 0.9209758350, 1.2150154400, 1.4618828900, 2.1167478900, 2.7717791300");
                }
                rise_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0289519586, 0.0358349644, 0.0426844676, 0.0607912180, 0.0788420188, 0.1266413730, 0.1743661380, 0.3009279030, 0.4274368750, 0.7631761600, 1.0988873000, 1.9899568400, 2.8810212800", \
                        "0.0288414326, 0.0357598534, 0.0426401158, 0.0607804058, 0.0788343216, 0.1266416180, 0.1743658100, 0.3009278540, 0.4274371540, 0.7631761700, 1.0988877200, 1.9899567600, 2.8810212500", \
                        "0.0286984245, 0.0356694768, 0.0425724034, 0.0607568647, 0.0788314499, 0.1266397270, 0.1743660550, 0.3009274940, 0.4274376780, 0.7631759410, 1.0988876600, 1.9899568300, 2.8810213400", \
                        "0.0284334044, 0.0353308395, 0.0423490736, 0.0606714932, 0.0787993904, 0.1266385700, 0.1743619110, 0.3009283300, 0.4274360950, 0.7631761730, 1.0988875700, 1.9899566000, 2.8810212300", \
                        "0.0302022649, 0.0361815250, 0.0425033155, 0.0604844278, 0.0787275863, 0.1266336340, 0.1743643430, 0.3009279500, 0.4274365630, 0.7631753240, 1.0988872600, 1.9899568300, 2.8810211800", \
                        "0.0372378164, 0.0419003938, 0.0471060685, 0.0624591215, 0.0791276202, 0.1265600700, 0.1743576800, 0.3009259000, 0.4274374910, 0.7631754630, 1.0988875100, 1.9899565800, 2.8810213200", \
                        "0.0435449385, 0.0500381743, 0.0542890699, 0.0676112098, 0.0826486249, 0.1268296690, 0.1743044870, 0.3009261540, 0.4274374170, 0.7631758960, 1.0988876100, 1.9899568400, 2.8810211800", \
                        "0.0542928489, 0.0619086972, 0.0688889290, 0.0849398224, 0.0969720515, 0.1346992930, 0.1772713540, 0.3009077920, 0.4274375880, 0.7631761370, 1.0988872800, 1.9899569100, 2.8810211100", \
                        "0.0656630517, 0.0740333953, 0.0815648044, 0.0992018403, 0.1146609660, 0.1483894550, 0.1866963360, 0.3022170320, 0.4274294910, 0.7631751970, 1.0988875100, 1.9899567900, 2.8810213400", \
                        "0.0896373976, 0.1001614720, 0.1093752640, 0.1302711570, 0.1481231230, 0.1882032520, 0.2213454200, 0.3205523800, 0.4338616080, 0.7631759770, 1.0988877700, 1.9899567500, 2.8810213000", \
                        "0.1105692060, 0.1232910220, 0.1343271450, 0.1587880380, 0.1792213890, 0.2240753250, 0.2619503690, 0.3516937800, 0.4543652030, 0.7647918810, 1.0988877200, 1.9899568900, 2.8810213300", \
                        "0.1515684140, 0.1687795500, 0.1836814580, 0.2162649710, 0.2427860410, 0.2988537090, 0.3444834350, 0.4440993870, 0.5310764220, 0.8010166430, 1.1081216600, 1.9899567800, 2.8810213100", \
                        "0.1867932630, 0.2076652750, 0.2258446550, 0.2657147020, 0.2980201140, 0.3651511770, 0.4184829170, 0.5317228170, 0.6259319160, 0.8670257030, 1.1480073700, 1.9903308200, 2.8810212700");
                }
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0274109362, 0.0319338604, 0.0362075746, 0.0468445616, 0.0569870311, 0.0831965534, 0.1090356470, 0.1771434040, 0.2450523670, 0.4250970400, 0.6050612740, 1.0826644100, 1.5602389400", \
                        "0.0293198748, 0.0338892582, 0.0382503848, 0.0491341382, 0.0594617591, 0.0858988847, 0.1118553110, 0.1801075450, 0.2480783130, 0.4281883460, 0.6081764690, 1.0858070100, 1.5633912900", \
                        "0.0314791727, 0.0360255897, 0.0404073749, 0.0514168580, 0.0618733323, 0.0885084443, 0.1145580810, 0.1829340480, 0.2509594920, 0.4311293990, 0.6111413750, 1.0887940000, 1.5663874300", \
                        "0.0370043803, 0.0414437819, 0.0457811595, 0.0568493008, 0.0674520867, 0.0944185539, 0.1206519730, 0.1892583500, 0.2573956520, 0.4376905050, 0.6177532960, 1.0954588600, 1.5730727500", \
                        "0.0428347788, 0.0472923166, 0.0515457283, 0.0625435388, 0.0731756328, 0.1003238060, 0.1267039140, 0.1955034870, 0.2637330620, 0.4441400300, 0.6242498010, 1.1020048600, 1.5796381100", \
                        "0.0535451035, 0.0594844505, 0.0647270402, 0.0763908124, 0.0869240515, 0.1141623170, 0.1407260130, 0.2098700660, 0.2782750450, 0.4588978830, 0.6391048630, 1.1169653300, 1.5946404900", \
                        "0.0621529177, 0.0692555919, 0.0755202787, 0.0895571897, 0.1011997600, 0.1283374140, 0.1549423730, 0.2242830720, 0.2928254320, 0.4736262210, 0.6539169630, 1.1318728200, 1.6095868300", \
                        "0.0778391402, 0.0871850806, 0.0954228909, 0.1138717700, 0.1291821830, 0.1616582580, 0.1884048730, 0.2578095960, 0.3265202290, 0.5076190670, 0.6880604520, 1.1662007900, 1.6439941300", \
                        "0.0902033896, 0.1014551470, 0.1113639310, 0.1335276250, 0.1519117840, 0.1908954200, 0.2219532590, 0.2917465430, 0.3604662190, 0.5417094780, 0.7222571730, 1.2005378700, 1.6783969100", \
                        "0.1119791640, 0.1269379530, 0.1400936340, 0.1694582520, 0.1937753770, 0.2452529910, 0.2862109230, 0.3705182520, 0.4395672320, 0.6207002610, 0.8013283770, 1.2797920000, 1.7577529800", \
                        "0.1284287420, 0.1465102170, 0.1624009400, 0.1978551020, 0.2271884820, 0.2892077140, 0.3384848380, 0.4397559600, 0.5188677940, 0.7002232090, 0.8807432260, 1.3592089800, 1.8372105000", \
                        "0.1560209660, 0.1800015470, 0.2010928580, 0.2481794580, 0.2871455690, 0.3694815160, 0.4348068240, 0.5687405570, 0.6730453540, 0.8850683790, 1.0649772500, 1.5428794600, 2.0207626500", \
                        "0.1758242040, 0.2045966870, 0.2299365280, 0.2866054350, 0.3335687600, 0.4329019840, 0.5117226320, 0.6731844630, 0.7987223770, 1.0532284000, 1.2506014600, 1.7273472100, 2.2048523000");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0154885042, 0.0203471131, 0.0251973283, 0.0380618749, 0.0509280390, 0.0851377336, 0.1193365030, 0.2101235300, 0.3009123360, 0.5419037130, 0.7828959140, 1.4225765800, 2.0622618200", \
                        "0.0154905280, 0.0203523519, 0.0251893881, 0.0380627762, 0.0509406432, 0.0851369625, 0.1193319420, 0.2101226840, 0.3009114120, 0.5419038780, 0.7828962150, 1.4225762000, 2.0622617600", \
                        "0.0154754085, 0.0203559366, 0.0251662847, 0.0380634934, 0.0509418367, 0.0851374132, 0.1193320440, 0.2101223080, 0.3009135770, 0.5419038430, 0.7828965960, 1.4225764500, 2.0622616000", \
                        "0.0157733411, 0.0203478799, 0.0251994215, 0.0380626748, 0.0509332997, 0.0851363978, 0.1193378230, 0.2101237140, 0.3009110500, 0.5419036000, 0.7828957430, 1.4225765100, 2.0622618300", \
                        "0.0177356582, 0.0216339021, 0.0258452970, 0.0380524956, 0.0509303094, 0.0851328752, 0.1193359700, 0.2101222260, 0.3009135520, 0.5419037950, 0.7828966120, 1.4225765900, 2.0622615800", \
                        "0.0243073711, 0.0280911629, 0.0313136542, 0.0412014783, 0.0523717756, 0.0851364012, 0.1193378630, 0.2101228960, 0.3009125050, 0.5419037150, 0.7828964750, 1.4225764800, 2.0622615000", \
                        "0.0300886694, 0.0345338062, 0.0384980128, 0.0474436202, 0.0570950377, 0.0867426620, 0.1194224440, 0.2101229260, 0.3009133520, 0.5419036150, 0.7828962170, 1.4225763500, 2.0622615300", \
                        "0.0419110153, 0.0477338922, 0.0528258234, 0.0642373982, 0.0738687787, 0.0979343510, 0.1260432670, 0.2104650700, 0.3009130380, 0.5419040860, 0.7828965970, 1.4225766500, 2.0622618200", \
                        "0.0523900304, 0.0594123355, 0.0654991706, 0.0790232405, 0.0902870979, 0.1148013820, 0.1390504780, 0.2158071870, 0.3015405810, 0.5419044520, 0.7828956940, 1.4225762500, 2.0622615400", \
                        "0.0735170980, 0.0829286234, 0.0910293933, 0.1087818760, 0.1233562040, 0.1544725700, 0.1798878140, 0.2432274130, 0.3177407660, 0.5424940760, 0.7828963760, 1.4225766500, 2.0622618100", \
                        "0.0921438266, 0.1035929880, 0.1134167660, 0.1348443920, 0.1523029220, 0.1891621910, 0.2188752980, 0.2825045870, 0.3475338110, 0.5535945810, 0.7835148040, 1.4225766000, 2.0622618100", \
                        "0.1298202990, 0.1451782470, 0.1583620420, 0.1870229530, 0.2102157140, 0.2585504180, 0.2968830090, 0.3769834920, 0.4416787520, 0.6128321870, 0.8154749670, 1.4226276900, 2.0622618200", \
                        "0.1631539530, 0.1817575040, 0.1977666900, 0.2326002170, 0.2607408510, 0.3190725970, 0.3649367960, 0.4596256970, 0.5350525840, 0.6991643340, 0.8784519550, 1.4401873300, 2.0622618300");
                }
            }
        }
    }
}
