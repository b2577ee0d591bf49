library ("kerf_sky130__ss_125C_1v60__kerf__nand2_1") {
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
    cell ("kerf__nand2_1") {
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
            capacitance : 0.0021348250;
            direction : input;
            fall_capacitance : 0.0021346609;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0021349890;
        }
        pin ("B") {
            capacitance : 0.0020816067;
            direction : input;
            fall_capacitance : 0.0020651388;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0020980745;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            max_capacitance : 0.0876510754;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0306621206, 0.0365691525, 0.0421920754, 0.0562992155, 0.0697981861, 0.1046352100, 0.1389885560, 0.2295805740, 0.3199139440, 0.5594106700, 0.7987945960, 1.4339968900, 2.0689322900", \
                        "0.0328228063, 0.0386296174, 0.0442454115, 0.0584851788, 0.0721500623, 0.1072883420, 0.1417935500, 0.2325678430, 0.3229900240, 0.5625768260, 0.8019961520, 1.4372375000, 2.0721886500", \
                        "0.0353646121, 0.0410624651, 0.0466188397, 0.0608573918, 0.0745990271, 0.1099340490, 0.1445706820, 0.2355095310, 0.3260016960, 0.5656716000, 0.8051260010, 1.4404061300, 2.0753746200", \
                        "0.0419104200, 0.0473827268, 0.0527902311, 0.0668715056, 0.0806229067, 0.1161710600, 0.1510061200, 0.2422543770, 0.3328934040, 0.5727412370, 0.8122698750, 1.4476324000, 2.0826391900", \
                        "0.0488718753, 0.0541780550, 0.0594634945, 0.0733475375, 0.0870259968, 0.1226043600, 0.1575437150, 0.2490113490, 0.3397782760, 0.5797803470, 0.8193782120, 1.4548195900, 2.0898636500", \
                        "0.0636712573, 0.0701522453, 0.0756364654, 0.0891474514, 0.1026113510, 0.1380108490, 0.1729937150, 0.2647292380, 0.3557047970, 0.5960045240, 0.8357416520, 1.4713501800, 2.1064762500", \
                        "0.0757961548, 0.0836705205, 0.0905190056, 0.1055113450, 0.1187892720, 0.1539336030, 0.1888426400, 0.2806427050, 0.3717377990, 0.6122581590, 0.8521139930, 1.4878711100, 2.1230738300", \
                        "0.0988338928, 0.1095036760, 0.1187560300, 0.1390944230, 0.1557054090, 0.1916170000, 0.2262678660, 0.3178944550, 0.4090621190, 0.6498678380, 0.8899248720, 1.5259678800, 2.1613279400", \
                        "0.1179044560, 0.1309672160, 0.1422983010, 0.1671664030, 0.1874158500, 0.2296420330, 0.2643485810, 0.3556815220, 0.4467779790, 0.6876656400, 0.9278421440, 1.5640996500, 2.1995934500", \
                        "0.1541168190, 0.1716989660, 0.1870109620, 0.2207129440, 0.2481530940, 0.3051138270, 0.3496334220, 0.4438521540, 0.5346465960, 0.7753488230, 1.0155975500, 1.6521359900, 2.2878607700", \
                        "0.1845817570, 0.2057527920, 0.2242893670, 0.2653037140, 0.2988215430, 0.3684586200, 0.4227623380, 0.5324393310, 0.6232469380, 0.8635875400, 1.1037474900, 1.7403547500, 2.3762197300", \
                        "0.2445546060, 0.2720142950, 0.2962810620, 0.3506082890, 0.3954880600, 0.4894650150, 0.5629542410, 0.7108183280, 0.8239639780, 1.0682020500, 1.3079549800, 1.9442786900, 2.5802211800", \
                        "0.2971929240, 0.3294352700, 0.3580831540, 0.4227376610, 0.4766319770, 0.5904963640, 0.6800898070, 0.8607025940, 0.9985997350, 1.2736399300, 1.5130405300, 2.1488241500, 2.7846279300");
                }
                rise_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0225865278, 0.0294361095, 0.0362753724, 0.0544327886, 0.0725879707, 0.1207962580, 0.1690064460, 0.2969581770, 0.4249145170, 0.7645520010, 1.1041888900, 2.0057065200, 2.9072305700", \
                        "0.0225774325, 0.0294290280, 0.0362651947, 0.0544298925, 0.0725918321, 0.1207962200, 0.1690061950, 0.2969604230, 0.4249142510, 0.7645519900, 1.1041885200, 2.0057065100, 2.9072306300", \
                        "0.0225886723, 0.0294257574, 0.0362715922, 0.0544275589, 0.0725873513, 0.1207989190, 0.1690066830, 0.2969603390, 0.4249149710, 0.7645520440, 1.1041889100, 2.0057065100, 2.9072307400", \
                        "0.0225726679, 0.0294094148, 0.0362714670, 0.0544297633, 0.0725950113, 0.1207963080, 0.1690052170, 0.2969599760, 0.4249134770, 0.7645514530, 1.1041888200, 2.0057065300, 2.9072306400", \
                        "0.0241033423, 0.0300103944, 0.0363098912, 0.0544348132, 0.0725916175, 0.1208012890, 0.1690054390, 0.2969595030, 0.4249143150, 0.7645512200, 1.1041885300, 2.0057065500, 2.9072305200", \
                        "0.0309052291, 0.0354271930, 0.0405411882, 0.0559282290, 0.0728080342, 0.1207986720, 0.1690031910, 0.2969596790, 0.4249137370, 0.7645519720, 1.1041883900, 2.0057064600, 2.9072305800", \
                        "0.0383459045, 0.0432078223, 0.0473695916, 0.0606238228, 0.0758165603, 0.1208285050, 0.1690038880, 0.2969607670, 0.4249135600, 0.7645517340, 1.1041888300, 2.0057063600, 2.9072305200", \
                        "0.0521208864, 0.0587057622, 0.0644857562, 0.0771037275, 0.0891016293, 0.1274348860, 0.1709500770, 0.2969591540, 0.4249151570, 0.7645520690, 1.1041887300, 2.0057065500, 2.9072307100", \
                        "0.0642300501, 0.0721820175, 0.0790463129, 0.0943237600, 0.1070301800, 0.1399649420, 0.1791172250, 0.2974673800, 0.4249142320, 0.7645516320, 1.1041888700, 2.0057065400, 2.9072306200", \
                        "0.0879248834, 0.0987626356, 0.1080478150, 0.1282234140, 0.1446850330, 0.1797696750, 0.2111353450, 0.3127535080, 0.4289667480, 0.7645516820, 1.1041889600, 2.0057065500, 2.9072307400", \
                        "0.1077288180, 0.1211547220, 0.1326454890, 0.1574658140, 0.1774220620, 0.2190481070, 0.2525169780, 0.3410186210, 0.4464408220, 0.7648998340, 1.1041888900, 2.0057064700, 2.9072307400", \
                        "0.1454441000, 0.1637157500, 0.1795195380, 0.2138361960, 0.2412671500, 0.2972215240, 0.3407165070, 0.4307822200, 0.5166019880, 0.7939295150, 1.1090856100, 2.0057065500, 2.9072306500", \
                        "0.1772945360, 0.1992780050, 0.2185103730, 0.2607555610, 0.2947854830, 0.3639951780, 0.4170404210, 0.5242348320, 0.6090282420, 0.8530399200, 1.1418156700, 2.0057063700, 2.9072307400");
                }
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0201319174, 0.0232319302, 0.0262234616, 0.0338897071, 0.0413926601, 0.0610772290, 0.0806503189, 0.1324699650, 0.1842384730, 0.3215979300, 0.4589370290, 0.8234628300, 1.1879834100", \
                        "0.0221363870, 0.0252943961, 0.0283326923, 0.0360974327, 0.0436583916, 0.0634166335, 0.0830225002, 0.1348802430, 0.1866653760, 0.3240403010, 0.4613854600, 0.8259173230, 1.1904402300", \
                        "0.0243328078, 0.0274942261, 0.0305597788, 0.0383868003, 0.0459965713, 0.0658181050, 0.0854534082, 0.1373453740, 0.1891436910, 0.3265333110, 0.4638838520, 0.8284214320, 1.1929465200", \
                        "0.0295239767, 0.0328984279, 0.0359483449, 0.0438258774, 0.0514921213, 0.0714216665, 0.0911149905, 0.1430768340, 0.1949045150, 0.3323260770, 0.4696892480, 0.8342396850, 1.1987696400", \
                        "0.0335246172, 0.0376571217, 0.0412882351, 0.0494121899, 0.0570944629, 0.0770803666, 0.0968151579, 0.1488328230, 0.2006860290, 0.3381356610, 0.4755101000, 0.8400722300, 1.2046066900", \
                        "0.0404826873, 0.0458832025, 0.0506279353, 0.0612522936, 0.0701094568, 0.0902802585, 0.1100570410, 0.1621548130, 0.2140501980, 0.3515513730, 0.4889473230, 0.8535325320, 1.2180760600", \
                        "0.0455927225, 0.0520617859, 0.0577548957, 0.0704732245, 0.0810419705, 0.1036500710, 0.1234154350, 0.1755368860, 0.2274553210, 0.3649891450, 0.5024009180, 0.8670033270, 1.2315539500", \
                        "0.0536739483, 0.0622128902, 0.0697154489, 0.0864644249, 0.1003555240, 0.1299005650, 0.1536601220, 0.2065794370, 0.2584864980, 0.3960340560, 0.5334595390, 0.8980814160, 1.2626408600", \
                        "0.0587845773, 0.0690769295, 0.0781134097, 0.0982638125, 0.1149456900, 0.1503504420, 0.1786841640, 0.2378493150, 0.2896821950, 0.4271681730, 0.5645786180, 0.9291923430, 1.2937505500", \
                        "0.0646280512, 0.0783025336, 0.0902967574, 0.1170108250, 0.1390879350, 0.1857940780, 0.2230054210, 0.3000181230, 0.3609343790, 0.4992445670, 0.6365255930, 1.0010221800, 1.3655409800", \
                        "0.0658498237, 0.0823402071, 0.0968059750, 0.1290192740, 0.1556359280, 0.2118754610, 0.2565831410, 0.3487517380, 0.4212147920, 0.5717018870, 0.7087537570, 1.0730098200, 1.4374405600", \
                        "0.0598048860, 0.0815561834, 0.1006683010, 0.1433031310, 0.1785734690, 0.2531037030, 0.3122612150, 0.4337451290, 0.5286705510, 0.7229718930, 0.8758564540, 1.2395136700, 1.6035733000", \
                        "0.0470769015, 0.0730701757, 0.0959501093, 0.1471114290, 0.1895177540, 0.2792681500, 0.3505441430, 0.4967481080, 0.6106887840, 0.8427979930, 1.0241745900, 1.4067416000, 1.7702381100");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0136772322, 0.0174294898, 0.0211446005, 0.0309972638, 0.0408327912, 0.0669464491, 0.0930357672, 0.1622795200, 0.2315162630, 0.4152869270, 0.5990541810, 1.0868352600, 1.5746185800", \
                        "0.0136753877, 0.0174254815, 0.0211488557, 0.0310069010, 0.0408461896, 0.0669477247, 0.0930402079, 0.1622789710, 0.2315160010, 0.4152870640, 0.5990538880, 1.0868352800, 1.5746185600", \
                        "0.0136841012, 0.0173931840, 0.0211331729, 0.0309882381, 0.0408342858, 0.0669457889, 0.0930392008, 0.1622814150, 0.2315149130, 0.4152859260, 0.5990544190, 1.0868352200, 1.5746185300", \
                        "0.0158012387, 0.0187705488, 0.0219776608, 0.0311135830, 0.0408314376, 0.0669460441, 0.0930383473, 0.1622794890, 0.2315170440, 0.4152868170, 0.5990543490, 1.0868352200, 1.5746185600", \
                        "0.0189555046, 0.0216082164, 0.0243612115, 0.0325510527, 0.0414539835, 0.0669401596, 0.0930401324, 0.1622801480, 0.2315163300, 0.4152856410, 0.5990540100, 1.0868350300, 1.5746184300", \
                        "0.0238021444, 0.0276228449, 0.0311336871, 0.0388088936, 0.0462788080, 0.0687641098, 0.0933514370, 0.1622793270, 0.2315169780, 0.4152870010, 0.5990533950, 1.0868347000, 1.5746182200", \
                        "0.0287105506, 0.0329545933, 0.0368127597, 0.0458202176, 0.0535094008, 0.0735147490, 0.0961546996, 0.1622710190, 0.2315170740, 0.4152869660, 0.5990536710, 1.0868348700, 1.5746182800", \
                        "0.0392603898, 0.0444851101, 0.0491412956, 0.0597886841, 0.0690283439, 0.0899999356, 0.1090339220, 0.1675355580, 0.2324337680, 0.4152871860, 0.5990533330, 1.0868346300, 1.5746181700", \
                        "0.0487985676, 0.0549838779, 0.0604019114, 0.0726360406, 0.0830579878, 0.1064430110, 0.1265623220, 0.1789762380, 0.2389253170, 0.4152850580, 0.5990539170, 1.0868349500, 1.5746183600", \
                        "0.0683440854, 0.0764766311, 0.0835236634, 0.0991127902, 0.1120886830, 0.1404018230, 0.1641447420, 0.2172180960, 0.2681309320, 0.4254474880, 0.5999914150, 1.0868352700, 1.5746185700", \
                        "0.0857354298, 0.0955635845, 0.1040331780, 0.1226470530, 0.1379624940, 0.1708186950, 0.1978700630, 0.2572928440, 0.3079249190, 0.4497889570, 0.6120924220, 1.0868346300, 1.5746181500", \
                        "0.1211402790, 0.1342881640, 0.1455980310, 0.1702814580, 0.1903725880, 0.2326399630, 0.2666042790, 0.3390590110, 0.3991044230, 0.5341180920, 0.6732593080, 1.1020972700, 1.5746904700", \
                        "0.1525642530, 0.1685455130, 0.1822980400, 0.2122597610, 0.2365407190, 0.2871857700, 0.3273749800, 0.4116212690, 0.4801292450, 0.6300732770, 0.7605005180, 1.1500356400, 1.5926843300");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0479212118, 0.0531766007, 0.0583281343, 0.0717342355, 0.0849187314, 0.1194702810, 0.1537510320, 0.2443267860, 0.3346896310, 0.5742591030, 0.8136879950, 1.4489515700, 2.0839149400", \
                        "0.0502517307, 0.0555738655, 0.0607862748, 0.0742942472, 0.0875479381, 0.1222128280, 0.1565543790, 0.2472054460, 0.3376011500, 0.5772022420, 0.8166453540, 1.4519270100, 2.0868986900", \
                        "0.0528250673, 0.0581704392, 0.0634119043, 0.0769794991, 0.0902896013, 0.1250457160, 0.1594411920, 0.2501628640, 0.3405907030, 0.5802295050, 0.8196865820, 1.4549849500, 2.0899651400", \
                        "0.0592453516, 0.0645841740, 0.0698334787, 0.0834671346, 0.0968428848, 0.1317412760, 0.1662326380, 0.2570930940, 0.3475889900, 0.5873071460, 0.8267978290, 1.4621348800, 2.0971357800", \
                        "0.0660011729, 0.0713319021, 0.0765616895, 0.0901979633, 0.1035896590, 0.1385576680, 0.1731115610, 0.2640782240, 0.3546319330, 0.5944215900, 0.8339438950, 1.4693186500, 2.1043405400", \
                        "0.0821858245, 0.0874640876, 0.0926517733, 0.1062067270, 0.1195732470, 0.1545613920, 0.1891758510, 0.2802917670, 0.3709446160, 0.6108712010, 0.8504578260, 1.4859130700, 2.1209815100", \
                        "0.0985579688, 0.1039962850, 0.1091194030, 0.1225898260, 0.1359002730, 0.1708285760, 0.2054407050, 0.2966158600, 0.3873297970, 0.6273586750, 0.8669995010, 1.5025262900, 2.1376383500", \
                        "0.1304466360, 0.1377822700, 0.1445071400, 0.1603629310, 0.1741214110, 0.2088726060, 0.2433957170, 0.3345349570, 0.4252959900, 0.6654600040, 0.9051911830, 1.5408529900, 2.1760543100", \
                        "0.1571862090, 0.1660914040, 0.1742852670, 0.1935501190, 0.2102511240, 0.2472932170, 0.2817211370, 0.3727316610, 0.4634653650, 0.7036670180, 0.9434493650, 1.5792090400, 2.2144854000", \
                        "0.2081627590, 0.2201567850, 0.2312042790, 0.2571999640, 0.2797193700, 0.3292071630, 0.3696608720, 0.4613781910, 0.5519512630, 0.7920395110, 1.0318379600, 1.6677109800, 2.3031118600", \
                        "0.2506409040, 0.2652070790, 0.2786712510, 0.3103703720, 0.3378687980, 0.3982678270, 0.4475096480, 0.5504191090, 0.6408640620, 0.8807251740, 1.1204519500, 1.7563222600, 2.3917913100", \
                        "0.3321607070, 0.3514806040, 0.3694020670, 0.4118511670, 0.4488650750, 0.5304543860, 0.5970153760, 0.7354792350, 0.8439694430, 1.0858981400, 1.3253286700, 1.9609295400, 2.5963980300", \
                        "0.4014341700, 0.4244723910, 0.4459172000, 0.4969698960, 0.5417082430, 0.6408858450, 0.7220890760, 0.8911486310, 1.0232670500, 1.2916121000, 1.5307806000, 2.1659421500, 2.8012642000");
                }
                rise_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0351197541, 0.0420846463, 0.0490230347, 0.0673690165, 0.0856593607, 0.1341158650, 0.1824958800, 0.3107615280, 0.4389222520, 0.7789009450, 1.1187517700, 2.0206116700, 2.9223449700", \
                        "0.0351076639, 0.0420839880, 0.0490091093, 0.0673584265, 0.0856566181, 0.1341146790, 0.1824977060, 0.3107615240, 0.4389208120, 0.7789009930, 1.1187517800, 2.0206119500, 2.9223449500", \
                        "0.0351138179, 0.0420800223, 0.0490072042, 0.0673693551, 0.0856628758, 0.1341169840, 0.1824958700, 0.3107611170, 0.4389215390, 0.7789010060, 1.1187517600, 2.0206119500, 2.9223447500", \
                        "0.0351192391, 0.0420742816, 0.0490157116, 0.0673622813, 0.0856571261, 0.1341134440, 0.1824944840, 0.3107619550, 0.4389219650, 0.7789009980, 1.1187516100, 2.0206117700, 2.9223449400", \
                        "0.0351161608, 0.0420707112, 0.0490233726, 0.0673654552, 0.0856624283, 0.1341155140, 0.1824979390, 0.3107611880, 0.4389213920, 0.7789008810, 1.1187516000, 2.0206118500, 2.9223447400", \
                        "0.0371748845, 0.0434279547, 0.0498187170, 0.0673844757, 0.0856632236, 0.1341143290, 0.1824970250, 0.3107619180, 0.4389213750, 0.7789006700, 1.1187511700, 2.0206119600, 2.9223449400", \
                        "0.0421892229, 0.0477920927, 0.0535687274, 0.0696726425, 0.0866009155, 0.1341184590, 0.1824960640, 0.3107623860, 0.4389215110, 0.7788999880, 1.1187514100, 2.0206119400, 2.9223449200", \
                        "0.0567154707, 0.0626972986, 0.0679679006, 0.0813045012, 0.0957523551, 0.1378051890, 0.1832494510, 0.3107628410, 0.4389211300, 0.7789005710, 1.1187517800, 2.0206119400, 2.9223448500", \
                        "0.0695064099, 0.0765797002, 0.0829358367, 0.0975646447, 0.1102435700, 0.1476873320, 0.1893418930, 0.3108654900, 0.4389210070, 0.7789008070, 1.1187516300, 2.0206119600, 2.9223448400", \
                        "0.0953170538, 0.1046952540, 0.1130374880, 0.1319460230, 0.1478720900, 0.1825697840, 0.2171071680, 0.3233332230, 0.4417474750, 0.7789003880, 1.1187517800, 2.0206119500, 2.9223448000", \
                        "0.1175395280, 0.1289960110, 0.1391690250, 0.1620499380, 0.1811229680, 0.2219679360, 0.2552495290, 0.3489999930, 0.4572409840, 0.7790278490, 1.1187514600, 2.0206118900, 2.9223449600", \
                        "0.1600704060, 0.1758029480, 0.1897556700, 0.2210102190, 0.2467905880, 0.3008974800, 0.3438135510, 0.4339005130, 0.5233154610, 0.8054662040, 1.1227926300, 2.0206118000, 2.9223449800", \
                        "0.1951834050, 0.2145518530, 0.2317821150, 0.2704557690, 0.3023375670, 0.3687991040, 0.4207812630, 0.5272339410, 0.6124503750, 0.8621454920, 1.1537219000, 2.0206119600, 2.9223448000");
                }
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0255117492, 0.0284899802, 0.0313905434, 0.0389330057, 0.0463788649, 0.0659894735, 0.0855303888, 0.1373205600, 0.1890781570, 0.3264258950, 0.4637607410, 0.8282822610, 1.1928012500", \
                        "0.0279673112, 0.0310107865, 0.0339503153, 0.0415666759, 0.0490499789, 0.0687138967, 0.0882782682, 0.1400928980, 0.1918600940, 0.3292189080, 0.4665574620, 0.8310831130, 1.1956037200", \
                        "0.0303387137, 0.0333937357, 0.0363647951, 0.0440325050, 0.0515468949, 0.0712565868, 0.0908411046, 0.1426798210, 0.1944570640, 0.3318256780, 0.4691684420, 0.8336980430, 1.1982201700", \
                        "0.0354225242, 0.0385378228, 0.0415356923, 0.0492716695, 0.0568432977, 0.0766312277, 0.0962584099, 0.1481463010, 0.1999441280, 0.3373351380, 0.4746865150, 0.8392249810, 1.2037505100", \
                        "0.0397370146, 0.0432109000, 0.0464305999, 0.0542681210, 0.0618682655, 0.0817199744, 0.1013823510, 0.1533149650, 0.2051333580, 0.3425465280, 0.4799064830, 0.8444537120, 1.2089825700", \
                        "0.0478416400, 0.0519061490, 0.0556706574, 0.0647715386, 0.0730685960, 0.0931559733, 0.1128907600, 0.1649209660, 0.2167848530, 0.3542484920, 0.4916291390, 0.8561982290, 1.2207355400", \
                        "0.0544061166, 0.0591151227, 0.0634190987, 0.0736241922, 0.0827740812, 0.1044381750, 0.1242738290, 0.1764067650, 0.2283189920, 0.3658391010, 0.5032433250, 0.8678370700, 1.2323839900", \
                        "0.0656821485, 0.0719024769, 0.0775011286, 0.0904149461, 0.1015749110, 0.1270149130, 0.1493829540, 0.2027206720, 0.2547665990, 0.3924415820, 0.5299107940, 0.8945737580, 1.2591479500", \
                        "0.0735682399, 0.0812017013, 0.0880316653, 0.1036225830, 0.1168663380, 0.1461469300, 0.1711243210, 0.2286976030, 0.2810890600, 0.4189590730, 0.5565095450, 0.9212590190, 1.2858672200", \
                        "0.0844851996, 0.0950665393, 0.1044702200, 0.1257033770, 0.1434765130, 0.1816589980, 0.2127957650, 0.2809133210, 0.3396064800, 0.4798294820, 0.6176359920, 0.9826541140, 1.3473675400", \
                        "0.0893732694, 0.1026229600, 0.1143509200, 0.1406732030, 0.1625469710, 0.2090268160, 0.2462904810, 0.3250922070, 0.3906364290, 0.5403198960, 0.6785217880, 1.0439120500, 1.4087688900", \
                        "0.0884287672, 0.1071468550, 0.1236180720, 0.1603067340, 0.1905334980, 0.2540189330, 0.3041517160, 0.4071020220, 0.4886401180, 0.6647859720, 0.8162238440, 1.1846109000, 1.5499541800", \
                        "0.0783676136, 0.1017909330, 0.1223559400, 0.1680380190, 0.2055488060, 0.2839590810, 0.3454925840, 0.4705681330, 0.5678718770, 0.7705292870, 0.9386716640, 1.3245851200, 1.6906540100");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0137056243, 0.0174430717, 0.0211419616, 0.0310002402, 0.0408465282, 0.0669397722, 0.0930391201, 0.1622814270, 0.2315153790, 0.4152871020, 0.5990532410, 1.0868347700, 1.5746182900", \
                        "0.0137279691, 0.0174548963, 0.0211689955, 0.0310078543, 0.0408485394, 0.0669458412, 0.0930395647, 0.1622806870, 0.2315167930, 0.4152863410, 0.5990534760, 1.0868346500, 1.5746181000", \
                        "0.0137393891, 0.0174447922, 0.0211443238, 0.0309871180, 0.0408485750, 0.0669402929, 0.0930354324, 0.1622803440, 0.2315142630, 0.4152871940, 0.5990535250, 1.0868346900, 1.5746181300", \
                        "0.0143398482, 0.0178307909, 0.0213724588, 0.0310317364, 0.0408408601, 0.0669462488, 0.0930360894, 0.1622800500, 0.2315171180, 0.4152869100, 0.5990537100, 1.0868347900, 1.5746182000", \
                        "0.0158549951, 0.0190658362, 0.0224212988, 0.0316470196, 0.0410928234, 0.0669535874, 0.0930374801, 0.1622812200, 0.2315145870, 0.4152866270, 0.5990532090, 1.0868346300, 1.5746181800", \
                        "0.0195648316, 0.0229823923, 0.0263490382, 0.0347874528, 0.0435570961, 0.0679983722, 0.0932835073, 0.1622813800, 0.2315159820, 0.4152868940, 0.5990542540, 1.0868351400, 1.5746184600", \
                        "0.0231865712, 0.0267831631, 0.0302588567, 0.0391271186, 0.0475712395, 0.0705981441, 0.0949658793, 0.1623331700, 0.2315166900, 0.4152865150, 0.5990543790, 1.0868352300, 1.5746185600", \
                        "0.0316309404, 0.0356468801, 0.0394696884, 0.0489420395, 0.0578613797, 0.0803489342, 0.1023695340, 0.1658269150, 0.2324798470, 0.4152871890, 0.5990538660, 1.0868350400, 1.5746184300", \
                        "0.0397540949, 0.0442571447, 0.0484603489, 0.0586880476, 0.0680756422, 0.0912245582, 0.1132571320, 0.1726665550, 0.2366863840, 0.4154187960, 0.5990540140, 1.0868348700, 1.5746182800", \
                        "0.0575405097, 0.0630290207, 0.0680922914, 0.0800972602, 0.0907886668, 0.1160005130, 0.1390783910, 0.1969097560, 0.2546527610, 0.4228966840, 0.6005719440, 1.0868351700, 1.5746185500", \
                        "0.0744560037, 0.0807665300, 0.0865677661, 0.1002038990, 0.1121750750, 0.1397369260, 0.1642300630, 0.2237966750, 0.2806003700, 0.4381892620, 0.6091331720, 1.0868358300, 1.5746185600", \
                        "0.1115839360, 0.1193227620, 0.1264644420, 0.1432531720, 0.1578518610, 0.1906573870, 0.2187751640, 0.2838091220, 0.3431485980, 0.4929413860, 0.6479674350, 1.0997668100, 1.5758060900", \
                        "0.1468124600, 0.1555751440, 0.1637499580, 0.1831227390, 0.2000043930, 0.2376116570, 0.2693015400, 0.3405412110, 0.4033849430, 0.5571983330, 0.7052132480, 1.1309107600, 1.5906703600");
                }
            }
        }
    }
}
