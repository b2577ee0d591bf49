library ("kerf_sky130__tt_025C_1v80__kerf__nor2_1") {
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
            capacitance : 0.0023770504;
            direction : input;
            fall_capacitance : 0.0023770587;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023770420;
        }
        pin ("B") {
            capacitance : 0.0024283485;
            direction : input;
            fall_capacitance : 0.0024282560;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0024284409;
        }
        pin ("Y") {
            direction : output;
            function : "!(A|B)";
            max_capacitance : 0.1206477324;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0328307977, 0.0368567865, 0.0407718213, 0.0509216048, 0.0609014577, 0.0870994498, 0.1131389940, 0.1820573770, 0.2508861410, 0.4334805260, 0.6160250990, 1.1004948900, 1.5849302700", \
                        "0.0357190680, 0.0397433379, 0.0436631302, 0.0538485547, 0.0638655503, 0.0901337846, 0.1162175470, 0.1851920900, 0.2540458650, 0.4366658770, 0.6192213640, 1.1037032900, 1.5881418400", \
                        "0.0387019675, 0.0426800622, 0.0465976634, 0.0567826980, 0.0668185229, 0.0931335651, 0.1192502800, 0.1882732550, 0.2571498840, 0.4397979480, 0.6223648510, 1.1068605800, 1.5913052200", \
                        "0.0453558068, 0.0493149909, 0.0532067582, 0.0633533882, 0.0733809087, 0.0997372958, 0.1259002120, 0.1950046290, 0.2639286690, 0.4466343740, 0.6292297260, 1.1137582600, 1.5982186600", \
                        "0.0516382487, 0.0556547893, 0.0595414467, 0.0696665898, 0.0796744368, 0.1060201020, 0.1322008150, 0.2013564530, 0.2703144470, 0.4530685330, 0.6356885360, 1.1202466400, 1.6047212300", \
                        "0.0637335800, 0.0685204239, 0.0730186149, 0.0836942409, 0.0937109209, 0.1200096390, 0.1461892070, 0.2153955240, 0.2844044190, 0.4672426990, 0.6499058530, 1.1345195500, 1.6190201800", \
                        "0.0740843741, 0.0794403704, 0.0843959108, 0.0964083629, 0.1073250750, 0.1337543770, 0.1599229690, 0.2291440880, 0.2981822930, 0.4810812030, 0.6637803880, 1.1484405700, 1.6329622900", \
                        "0.0941691513, 0.1010266940, 0.1072052270, 0.1216533770, 0.1344549370, 0.1645080720, 0.1912875370, 0.2605630540, 0.3296476470, 0.5126495980, 0.6954160160, 1.1801699100, 1.6647362300", \
                        "0.1106841570, 0.1190566150, 0.1265165310, 0.1436002900, 0.1583301310, 0.1919038350, 0.2214117790, 0.2918279700, 0.3609780950, 0.5440770480, 0.7269034050, 1.2117443100, 1.6963537000", \
                        "0.1411697770, 0.1526998150, 0.1628971800, 0.1858695150, 0.2051469780, 0.2471594650, 0.2823969100, 0.3621894280, 0.4328761090, 0.6163156100, 0.7992969040, 1.2843443000, 1.7690562000", \
                        "0.1658396490, 0.1800849000, 0.1926700390, 0.2209068180, 0.2444187500, 0.2947604010, 0.3358187260, 0.4256582620, 0.5028457980, 0.6883251470, 0.8715281220, 1.3568235300, 1.8416496300", \
                        "0.2129895050, 0.2322206310, 0.2492380460, 0.2874695290, 0.3192634700, 0.3867249270, 0.4405939200, 0.5534313490, 0.6457249450, 0.8523091310, 1.0374090500, 1.5235671300, 2.0087340200", \
                        "0.2547146240, 0.2776787530, 0.2980598880, 0.3440472020, 0.3824602600, 0.4641922460, 0.5293260810, 0.6639156160, 0.7710847480, 1.0028670200, 1.2014670200, 1.6898532500, 2.1755128700");
                }
                rise_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0214165476, 0.0264154071, 0.0314218809, 0.0448121288, 0.0581976299, 0.0937484038, 0.1292525780, 0.2234367470, 0.3175834820, 0.5674335190, 0.8172622920, 1.4803782700, 2.1434904500", \
                        "0.0214376934, 0.0264282340, 0.0314285023, 0.0448144106, 0.0581993260, 0.0937434533, 0.1292550380, 0.2234390840, 0.3175841920, 0.5674326010, 0.8172623710, 1.4803780700, 2.1434903600", \
                        "0.0214689476, 0.0264524708, 0.0314641112, 0.0448229282, 0.0582074211, 0.0937428468, 0.1292538080, 0.2234380950, 0.3175845750, 0.5674335200, 0.8172628980, 1.4803783700, 2.1434903900", \
                        "0.0216891902, 0.0265919875, 0.0315388356, 0.0448512332, 0.0582200647, 0.0937469625, 0.1292551170, 0.2234395070, 0.3175845930, 0.5674334930, 0.8172630030, 1.4803783700, 2.1434902100", \
                        "0.0226456140, 0.0272090892, 0.0319686580, 0.0449958035, 0.0582796572, 0.0937531681, 0.1292585560, 0.2234364840, 0.3175827390, 0.5674334460, 0.8172629060, 1.4803780200, 2.1434904200", \
                        "0.0267474040, 0.0308366411, 0.0351558746, 0.0471511966, 0.0595950255, 0.0938947908, 0.1292702420, 0.2234388150, 0.3175841050, 0.5674335050, 0.8172620390, 1.4803784300, 2.1434904800", \
                        "0.0308736089, 0.0353589539, 0.0395823923, 0.0506730118, 0.0624811040, 0.0954203243, 0.1295918030, 0.2234395120, 0.3175838550, 0.5674335220, 0.8172628240, 1.4803783800, 2.1434904800", \
                        "0.0399221551, 0.0445253729, 0.0490847189, 0.0608992320, 0.0722908470, 0.1021800830, 0.1343114820, 0.2241854340, 0.3175876700, 0.5674326390, 0.8172625660, 1.4803780000, 2.1434901900", \
                        "0.0491662081, 0.0539381316, 0.0586495111, 0.0707880998, 0.0824809356, 0.1120434670, 0.1419545440, 0.2280647880, 0.3186775220, 0.5674321810, 0.8172623810, 1.4803784300, 2.1434901900", \
                        "0.0698437667, 0.0751292902, 0.0802936010, 0.0933865403, 0.1057770620, 0.1367374780, 0.1663022100, 0.2444755750, 0.3292105330, 0.5686092520, 0.8172629980, 1.4803783300, 2.1434903200", \
                        "0.0893085069, 0.0951016419, 0.1007560750, 0.1149745600, 0.1282520570, 0.1607442020, 0.1911585380, 0.2681064090, 0.3469684410, 0.5762923760, 0.8185784940, 1.4803783700, 2.1434903200", \
                        "0.1301347970, 0.1368352440, 0.1434972980, 0.1603398620, 0.1758981260, 0.2128300940, 0.2460854050, 0.3269493810, 0.4036986580, 0.6119465270, 0.8392691860, 1.4811267900, 2.1434904700", \
                        "0.1662560030, 0.1736031140, 0.1810934630, 0.2003752890, 0.2182609310, 0.2601710350, 0.2969484460, 0.3832285880, 0.4625824220, 0.6640423790, 0.8770199600, 1.4940396600, 2.1440087700");
                }
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0275163662, 0.0300849061, 0.0325617790, 0.0388694085, 0.0449577646, 0.0606454310, 0.0760159711, 0.1162926920, 0.1562873120, 0.2620423430, 0.3675965280, 0.6474967310, 0.9272588490", \
                        "0.0295769934, 0.0321716961, 0.0346629088, 0.0410038450, 0.0471158437, 0.0628380489, 0.0782273136, 0.1185268260, 0.1585312640, 0.2642977690, 0.3698565280, 0.6497614550, 0.9295254450", \
                        "0.0317450949, 0.0343510587, 0.0368595109, 0.0432349046, 0.0493711107, 0.0651279918, 0.0805396150, 0.1208647130, 0.1608805760, 0.2666597610, 0.3722237580, 0.6521340250, 0.9319001130", \
                        "0.0370186910, 0.0396166970, 0.0421277125, 0.0485410585, 0.0547080380, 0.0705339662, 0.0859848605, 0.1263668000, 0.1664091680, 0.2722188490, 0.3777954590, 0.6577191950, 0.9374904540", \
                        "0.0426550728, 0.0452113650, 0.0476458696, 0.0539953153, 0.0601656902, 0.0760247403, 0.0915058569, 0.1319318400, 0.1719973470, 0.2778346030, 0.3834229960, 0.6633594570, 0.9431358370", \
                        "0.0532022686, 0.0564737699, 0.0595120661, 0.0667401050, 0.0731444339, 0.0888918113, 0.1043892100, 0.1448697730, 0.1849699400, 0.2908539300, 0.3964639240, 0.6764244830, 0.9562106110", \
                        "0.0612767348, 0.0651292276, 0.0687040492, 0.0772533618, 0.0848387120, 0.1020271610, 0.1174398800, 0.1579090100, 0.1980189270, 0.3039249720, 0.4095477040, 0.6895241470, 0.9693171870", \
                        "0.0749966650, 0.0799367135, 0.0845585358, 0.0955891462, 0.1053938120, 0.1276549270, 0.1464746590, 0.1882580890, 0.2283094280, 0.3341802170, 0.4397998000, 0.7197812100, 0.9995787130", \
                        "0.0848162977, 0.0906716719, 0.0961342212, 0.1092457330, 0.1208915640, 0.1473696110, 0.1697411890, 0.2182724670, 0.2588475720, 0.3645806010, 0.4701546460, 0.7500985680, 1.0298847800", \
                        "0.0996814024, 0.1072436960, 0.1143218810, 0.1313462550, 0.1465041710, 0.1809902520, 0.2101366680, 0.2732483420, 0.3245838990, 0.4351353150, 0.5404672450, 0.8201755020, 1.0998784400", \
                        "0.1083967190, 0.1173737340, 0.1257868980, 0.1460506740, 0.1641194380, 0.2052582130, 0.2400375450, 0.3152987320, 0.3764213430, 0.5049118330, 0.6112176850, 0.8905045940, 1.1700483300", \
                        "0.1165814210, 0.1281968790, 0.1390990670, 0.1654115190, 0.1889381250, 0.2426197360, 0.2880657030, 0.3864234000, 0.4661981770, 0.6333555390, 0.7662256010, 1.0535143600, 1.3324298500", \
                        "0.1156828490, 0.1294293000, 0.1423341900, 0.1735516500, 0.2015068340, 0.2654318060, 0.3196453210, 0.4371102030, 0.5323927640, 0.7318048200, 0.8899545100, 1.2171866300, 1.4956549700");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0169396893, 0.0199416245, 0.0228571055, 0.0304544270, 0.0379557733, 0.0577261610, 0.0774868007, 0.1298915200, 0.1822958380, 0.3213494570, 0.4603623520, 0.8292561670, 1.1980784000", \
                        "0.0169325715, 0.0199182255, 0.0228635342, 0.0304337733, 0.0379547724, 0.0577260300, 0.0774899318, 0.1298931570, 0.1822935810, 0.3213482270, 0.4603638000, 0.8292558180, 1.1980784900", \
                        "0.0168905155, 0.0198976310, 0.0228429999, 0.0304251817, 0.0379416527, 0.0577365581, 0.0774856723, 0.1298935450, 0.1822916820, 0.3213475520, 0.4603630540, 0.8292555140, 1.1980785200", \
                        "0.0170378479, 0.0199312915, 0.0227932355, 0.0303491921, 0.0379086064, 0.0577225288, 0.0774895616, 0.1298913530, 0.1822952520, 0.3213477580, 0.4603628070, 0.8292557390, 1.1980784800", \
                        "0.0187044161, 0.0213229674, 0.0239392177, 0.0309877950, 0.0381228451, 0.0577044931, 0.0774868470, 0.1298948810, 0.1822956200, 0.3213492700, 0.4603635670, 0.8292559860, 1.1980784900", \
                        "0.0244100174, 0.0272106066, 0.0297479905, 0.0357776856, 0.0419984102, 0.0595070432, 0.0780454257, 0.1298967560, 0.1822935560, 0.3213482870, 0.4603622340, 0.8292559390, 1.1980785100", \
                        "0.0295227962, 0.0327917416, 0.0357482358, 0.0426283495, 0.0485713634, 0.0642625565, 0.0813170569, 0.1303177500, 0.1822977650, 0.3213493860, 0.4603637830, 0.8292558810, 1.1980784700", \
                        "0.0398068086, 0.0439784529, 0.0477847510, 0.0565234930, 0.0640627762, 0.0807981468, 0.0953449592, 0.1381365780, 0.1854201520, 0.3213485820, 0.4603623540, 0.8292564460, 1.1980778900", \
                        "0.0487574114, 0.0537636580, 0.0582632696, 0.0686396775, 0.0775222017, 0.0970613773, 0.1133094300, 0.1519978700, 0.1950792130, 0.3228202270, 0.4603641480, 0.8292555150, 1.1980784800", \
                        "0.0665203023, 0.0731271251, 0.0790640973, 0.0926717618, 0.1042307980, 0.1293478290, 0.1499124590, 0.1938987110, 0.2309816460, 0.3420740290, 0.4672841880, 0.8292560780, 1.1980782800", \
                        "0.0818773633, 0.0898607515, 0.0970290457, 0.1134258600, 0.1272995440, 0.1572547260, 0.1815618550, 0.2329548950, 0.2746260310, 0.3747588930, 0.4890369040, 0.8310485240, 1.1980783000", \
                        "0.1121951430, 0.1228605310, 0.1324414130, 0.1543088880, 0.1727397640, 0.2122575760, 0.2440002700, 0.3101223900, 0.3627979390, 0.4739780720, 0.5703505450, 0.8699717170, 1.2081379100", \
                        "0.1383593510, 0.1512942690, 0.1629185520, 0.1894396080, 0.2117626150, 0.2595017550, 0.2976656740, 0.3765517920, 0.4387891000, 0.5684602320, 0.6730633840, 0.9403646300, 1.2511584700");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0223860575, 0.0266439336, 0.0307323039, 0.0411517221, 0.0512691935, 0.0776269054, 0.1037333960, 0.1727065860, 0.2415441100, 0.4241210890, 0.6066388600, 1.0910449200, 1.5754284200", \
                        "0.0245626293, 0.0287300445, 0.0328062812, 0.0432738458, 0.0534610846, 0.0799481392, 0.1061273390, 0.1751948980, 0.2440747190, 0.4266951660, 0.6092305270, 1.0936556600, 1.5780472100", \
                        "0.0270605055, 0.0311406957, 0.0351600020, 0.0456115107, 0.0558224848, 0.0823871425, 0.1086229380, 0.1777685200, 0.2466853380, 0.4293485580, 0.6119013780, 1.0963440100, 1.5807438800", \
                        "0.0333720851, 0.0372351761, 0.0411296955, 0.0514437665, 0.0616329373, 0.0882624363, 0.1145716340, 0.1838509290, 0.2528396920, 0.4355896580, 0.6181798230, 1.1026627800, 1.5870779700", \
                        "0.0391005039, 0.0436704860, 0.0474867940, 0.0576053627, 0.0677342446, 0.0943401653, 0.1206777570, 0.1900367170, 0.2590793710, 0.4419017970, 0.6245253380, 1.1090453300, 1.5934755400", \
                        "0.0496225001, 0.0555177407, 0.0607085021, 0.0724160492, 0.0823392088, 0.1087634860, 0.1350708750, 0.2044854120, 0.2735999720, 0.4565434180, 0.6392296420, 1.1238245500, 1.6082864400", \
                        "0.0583427521, 0.0653921494, 0.0715729557, 0.0854256444, 0.0970384487, 0.1235136050, 0.1497361200, 0.2191052680, 0.2882388960, 0.4712508960, 0.6539828470, 1.1386385700, 1.6231282200", \
                        "0.0747810774, 0.0840465488, 0.0921628570, 0.1102521540, 0.1252855190, 0.1575228760, 0.1841097720, 0.2532142140, 0.3222814230, 0.5053120880, 0.6880963760, 1.1728453900, 1.6573841400", \
                        "0.0884083855, 0.0994812988, 0.1091958190, 0.1308507180, 0.1488017180, 0.1870800420, 0.2179907840, 0.2876964790, 0.3566193030, 0.5395437680, 0.7223229550, 1.2071090900, 1.6916783200", \
                        "0.1146736520, 0.1289703820, 0.1415900340, 0.1698830350, 0.1933933650, 0.2433906590, 0.2834503950, 0.3671503680, 0.4364975850, 0.6189341350, 0.8015580250, 1.2862652800, 1.7708429500", \
                        "0.1372559390, 0.1540125960, 0.1688779290, 0.2024102790, 0.2304269960, 0.2901515430, 0.3379612090, 0.4372815150, 0.5161642810, 0.6988338770, 0.8811786910, 1.3656370800, 1.8501511700", \
                        "0.1827540910, 0.2037749120, 0.2225406890, 0.2652671210, 0.3013377100, 0.3789854110, 0.4414552640, 0.5709864950, 0.6730297710, 0.8841540720, 1.0658087200, 1.5492869300, 2.0334457700", \
                        "0.2234810480, 0.2477613710, 0.2695052180, 0.3192543380, 0.3615157420, 0.4532270510, 0.5275341030, 0.6821247670, 0.8037817050, 1.0538813900, 1.2515331900, 1.7337467500, 2.2173380000");
                }
                rise_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0210004738, 0.0261255854, 0.0312454392, 0.0447345602, 0.0581677668, 0.0937410859, 0.1292573780, 0.2234388060, 0.3175823060, 0.5674335040, 0.8172629770, 1.4803782600, 2.1434904600", \
                        "0.0208459847, 0.0260270184, 0.0311796625, 0.0447051266, 0.0581621162, 0.0937383424, 0.1292517000, 0.2234395020, 0.3175845390, 0.5674325750, 0.8172625770, 1.4803783900, 2.1434904800", \
                        "0.0206119097, 0.0258848074, 0.0310802079, 0.0446729200, 0.0581464100, 0.0937367161, 0.1292573070, 0.2234386650, 0.3175844120, 0.5674325610, 0.8172621500, 1.4803782200, 2.1434904800", \
                        "0.0220939860, 0.0265085997, 0.0311915258, 0.0445020213, 0.0580749783, 0.0937364570, 0.1292567450, 0.2234384360, 0.3175845480, 0.5674331570, 0.8172622990, 1.4803784300, 2.1434901900", \
                        "0.0249224408, 0.0287565138, 0.0329437357, 0.0450298674, 0.0579111043, 0.0937100650, 0.1292534460, 0.2234393000, 0.3175841620, 0.5674334720, 0.8172622200, 1.4803783100, 2.1434904000", \
                        "0.0313618562, 0.0362390659, 0.0394846523, 0.0495706455, 0.0608641400, 0.0938619206, 0.1292119710, 0.2234395230, 0.3175828130, 0.5674325360, 0.8172625210, 1.4803782400, 2.1434904800", \
                        "0.0353046560, 0.0409737157, 0.0461937909, 0.0563128030, 0.0662739774, 0.0965070240, 0.1297241760, 0.2234376950, 0.3175844810, 0.5674331420, 0.8172627620, 1.4803779700, 2.1434902000", \
                        "0.0456477736, 0.0519490400, 0.0576380633, 0.0709771920, 0.0827778797, 0.1083901620, 0.1374810790, 0.2242172250, 0.3175793670, 0.5674335140, 0.8172629070, 1.4803782200, 2.1434902900", \
                        "0.0551695553, 0.0624297964, 0.0688451091, 0.0835591332, 0.0963284241, 0.1246291590, 0.1504350160, 0.2301882620, 0.3186385310, 0.5674322820, 0.8172623840, 1.4803782000, 2.1434902600", \
                        "0.0738764625, 0.0833136866, 0.0915683703, 0.1099744660, 0.1253774340, 0.1592964880, 0.1880916470, 0.2568657140, 0.3350272040, 0.5682711090, 0.8172629190, 1.4803782600, 2.1434904400", \
                        "0.0898192598, 0.1010792350, 0.1109714080, 0.1329405590, 0.1510872260, 0.1900581500, 0.2222839900, 0.2933482450, 0.3632918520, 0.5793024910, 0.8180360810, 1.4803783800, 2.1434904000", \
                        "0.1215801990, 0.1359266670, 0.1487061650, 0.1774932000, 0.2013570450, 0.2516888460, 0.2919503820, 0.3776951580, 0.4493585440, 0.6349012790, 0.8483885220, 1.4804402700, 2.1434902100", \
                        "0.1499463520, 0.1664764490, 0.1813642760, 0.2153423700, 0.2438619050, 0.3043229260, 0.3522663520, 0.4519521370, 0.5328333290, 0.7142804450, 0.9068485160, 1.4968109400, 2.1434883000");
                }
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0169873531, 0.0196420855, 0.0221570585, 0.0284561501, 0.0344568716, 0.0498673839, 0.0650309112, 0.1049510680, 0.1447290950, 0.2501621810, 0.3555370220, 0.6351794100, 0.9148014890", \
                        "0.0189335864, 0.0215763700, 0.0241141459, 0.0305254792, 0.0366224760, 0.0521937391, 0.0674360240, 0.1074574760, 0.1472797620, 0.2527644070, 0.3581586200, 0.6378210930, 0.9174504940", \
                        "0.0210580154, 0.0236604048, 0.0261898600, 0.0326318424, 0.0387870739, 0.0544804212, 0.0697853303, 0.1098911430, 0.1497529630, 0.2552775490, 0.3606887520, 0.6403684700, 0.9200045950", \
                        "0.0253220456, 0.0284837130, 0.0312790021, 0.0377024241, 0.0438926273, 0.0597378313, 0.0751586617, 0.1154135980, 0.1553524760, 0.2609661880, 0.3664141580, 0.6461327750, 0.9257840490", \
                        "0.0284177182, 0.0321666755, 0.0354867895, 0.0429387735, 0.0491732175, 0.0650563168, 0.0805443975, 0.1209173470, 0.1609142440, 0.2666041910, 0.3720850930, 0.6518390340, 0.9315043610", \
                        "0.0335109855, 0.0383717976, 0.0426708613, 0.0523429172, 0.0604090544, 0.0776164739, 0.0931296410, 0.1336478780, 0.1737443720, 0.2795662050, 0.3851107750, 0.6649361380, 0.9446305910", \
                        "0.0370158799, 0.0427984942, 0.0479039682, 0.0594103236, 0.0690174102, 0.0895115511, 0.1059578900, 0.1464821650, 0.1866289570, 0.2925405330, 0.3981327470, 0.6780165000, 0.9577356310", \
                        "0.0419530804, 0.0495014883, 0.0561632236, 0.0711478416, 0.0836483007, 0.1103662700, 0.1318049790, 0.1764765270, 0.2165852250, 0.3225594570, 0.4282105270, 0.7081816230, 0.9879427890", \
                        "0.0444440185, 0.0534594682, 0.0614202970, 0.0793003736, 0.0942130194, 0.1260627860, 0.1516282870, 0.2047318570, 0.2468808320, 0.3527450360, 0.4583934300, 0.7383927470, 1.0181755600", \
                        "0.0454417352, 0.0572201265, 0.0676215580, 0.0909905006, 0.1104814820, 0.1520801160, 0.1854450170, 0.2546924330, 0.3092709610, 0.4229268690, 0.5283669300, 0.8082325960, 1.0879925700", \
                        "0.0428634229, 0.0568801642, 0.0692645046, 0.0971224015, 0.1203810520, 0.1700565140, 0.2098992140, 0.2925363910, 0.3575946430, 0.4912848010, 0.5988645340, 0.8783521210, 1.1579963700", \
                        "0.0302526968, 0.0483720195, 0.0644022055, 0.1005340370, 0.1307823240, 0.1955779730, 0.2476515230, 0.3556830550, 0.4406498830, 0.6147880870, 0.7511180150, 1.0409866400, 1.3200509400", \
                        "0.0127212628, 0.0340928429, 0.0530293666, 0.0957843386, 0.1316530410, 0.2086968090, 0.2707724340, 0.3997723730, 0.5012649340, 0.7090675590, 0.8714293780, 1.2039793000, 1.4830216700");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0087074068, 0.0115009075, 0.0143068210, 0.0217423572, 0.0291519640, 0.0488660947, 0.0685723061, 0.1208897330, 0.1732167020, 0.3121122110, 0.4510081270, 0.8196913980, 1.1883769900", \
                        "0.0087117551, 0.0115005366, 0.0143067566, 0.0217394034, 0.0291496156, 0.0488641349, 0.0685724889, 0.1208932220, 0.1732179620, 0.3121126690, 0.4510093000, 0.8196914730, 1.1883771300", \
                        "0.0091259210, 0.0116294960, 0.0143125853, 0.0217235242, 0.0291544596, 0.0488628646, 0.0685683723, 0.1208936200, 0.1732173920, 0.3121128260, 0.4510083180, 0.8196914360, 1.1883769500", \
                        "0.0118607537, 0.0138607218, 0.0160058939, 0.0223744693, 0.0292958885, 0.0488607634, 0.0685663038, 0.1208929060, 0.1732169570, 0.3121128060, 0.4510093050, 0.8196914440, 1.1883766600", \
                        "0.0144599687, 0.0169175855, 0.0191030790, 0.0245479028, 0.0307261843, 0.0490006962, 0.0685701803, 0.1208935330, 0.1732145960, 0.3121115220, 0.4510077430, 0.8196913390, 1.1883765900", \
                        "0.0198110719, 0.0229332467, 0.0256882655, 0.0319961755, 0.0372857562, 0.0526418640, 0.0700988429, 0.1208923080, 0.1732150110, 0.3121106180, 0.4510083290, 0.8196913620, 1.1883766200", \
                        "0.0246044620, 0.0283121511, 0.0315708425, 0.0388619794, 0.0450594433, 0.0591798554, 0.0747394141, 0.1218967110, 0.1732176120, 0.3121122630, 0.4510083540, 0.8196913880, 1.1883766400", \
                        "0.0341426887, 0.0390565916, 0.0433083539, 0.0527260377, 0.0605536289, 0.0775805842, 0.0916999453, 0.1315875080, 0.1775281840, 0.3121127920, 0.4510092600, 0.8196907270, 1.1883771500", \
                        "0.0424655957, 0.0483878671, 0.0535033342, 0.0647628461, 0.0740555788, 0.0939505928, 0.1102699150, 0.1472621250, 0.1885120530, 0.3141525610, 0.4510080810, 0.8196914500, 1.1883767700", \
                        "0.0591027265, 0.0669415572, 0.0737101099, 0.0885783383, 0.1007367180, 0.1264349500, 0.1471061760, 0.1910168790, 0.2273206900, 0.3351587040, 0.4589598910, 0.8196909290, 1.1883771100", \
                        "0.0738119772, 0.0831742912, 0.0912935967, 0.1091456310, 0.1237402000, 0.1544327030, 0.1789173290, 0.2302486890, 0.2717742430, 0.3695492160, 0.4819303290, 0.8218523900, 1.1883765500", \
                        "0.1040634420, 0.1161468020, 0.1266903050, 0.1500459370, 0.1692411070, 0.2095958490, 0.2415822080, 0.3077089640, 0.3602197470, 0.4710463640, 0.5659527030, 0.8623430380, 1.1991719100", \
                        "0.1315667870, 0.1457362020, 0.1581768320, 0.1858961640, 0.2088085570, 0.2571562680, 0.2954916530, 0.3743504650, 0.4364198770, 0.5656859450, 0.6700415630, 0.9342739080, 1.2432744400");
                }
            }
        }
    }
}
