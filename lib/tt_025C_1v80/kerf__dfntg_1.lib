library ("kerf_sky130__tt_025C_1v80__kerf__dfntg_1") {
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
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015415992;
        }
        pin ("D") {
            capacitance : 0.0015415262;
            direction : input;
            fall_capacitance : 0.0015414142;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015416382;
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0219688692, 0.0356030565, 0.0503651878, 0.0679906469, 0.0813535585, 0.0981761417, 0.1106675270, 0.1278251670, 0.1384302500, 0.1478977490", \
                        "0.0027057351, 0.0162388618, 0.0311083043, 0.0488864518, 0.0623985505, 0.0794287893, 0.0920974526, 0.1095248600, 0.1203056780, 0.1299605090", \
                        "-0.0204591269, -0.0074249392, 0.0068660136, 0.0244452124, 0.0380047124, 0.0551530560, 0.0679259732, 0.0855371142, 0.0964717720, 0.1064302490", \
                        "-0.0533433625, -0.0401058429, -0.0262539407, -0.0091718385, 0.0042468119, 0.0214889972, 0.0344431196, 0.0523489529, 0.0635113689, 0.0738589093", \
                        "-0.0816218815, -0.0682907155, -0.0544281526, -0.0374845534, -0.0242828574, -0.0072364684, 0.0057185681, 0.0238145001, 0.0351624611, 0.0458055594", \
                        "-0.1220215830, -0.1087253570, -0.0948559366, -0.0779525502, -0.0647924650, -0.0479750508, -0.0352460073, -0.0172777123, -0.0058221678, 0.0051535992", \
                        "-0.1569926550, -0.1437728030, -0.1300508310, -0.1133006570, -0.1001823940, -0.0833889372, -0.0707875322, -0.0531063417, -0.0417767231, -0.0307525434", \
                        "-0.2158742340, -0.2030365020, -0.1899747600, -0.1739883600, -0.1612836410, -0.1447222860, -0.1322374200, -0.1148829690, -0.1038853860, -0.0931661239", \
                        "-0.2650341340, -0.2526359840, -0.2403419340, -0.2254390690, -0.2134261170, -0.1974782020, -0.1852360850, -0.1681094220, -0.1572546590, -0.1467101520", \
                        "-0.3476573620, -0.3357803970, -0.3245519510, -0.3113185990, -0.3005900230, -0.2861660220, -0.2747488540, -0.2583977160, -0.2478763830, -0.2375788410");
                }
                fall_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0626401102, 0.0802824296, 0.1025629760, 0.1331016290, 0.1590615520, 0.1962045730, 0.2288000330, 0.2857047640, 0.3356531130, 0.4235698880", \
                        "0.0471246127, 0.0647923597, 0.0870846687, 0.1173228030, 0.1429832240, 0.1797279860, 0.2119834270, 0.2683043360, 0.3178135680, 0.4051454860", \
                        "0.0309815375, 0.0485341637, 0.0705195237, 0.1004114140, 0.1257782670, 0.1620027770, 0.1938115930, 0.2493848280, 0.2982857070, 0.3846918940", \
                        "0.0101113842, 0.0275519194, 0.0492727232, 0.0788797608, 0.1039945590, 0.1397367130, 0.1711192260, 0.2259152660, 0.2741045350, 0.3592390460", \
                        "-0.0084575199, 0.0090368108, 0.0307482024, 0.0602557152, 0.0852202382, 0.1206316450, 0.1517119860, 0.2059785950, 0.2537031680, 0.3379842820", \
                        "-0.0360707832, -0.0184736511, 0.0033098666, 0.0328080187, 0.0576492171, 0.0926952219, 0.1234083940, 0.1770214190, 0.2241661200, 0.3074312810", \
                        "-0.0607184526, -0.0431236764, -0.0213093382, 0.0082023894, 0.0329902840, 0.0678076623, 0.0982502385, 0.1513506950, 0.1980393220, 0.2804981800", \
                        "-0.1042220550, -0.0866294796, -0.0648601069, -0.0353719837, -0.0106367637, 0.0239000932, 0.0539803087, 0.1063553330, 0.1523490700, 0.2335600450", \
                        "-0.1424802150, -0.1248864140, -0.1031667020, -0.0737385177, -0.0490255884, -0.0146151615, 0.0152681121, 0.0671763800, 0.1127204430, 0.1930758410", \
                        "-0.2100969780, -0.1924495440, -0.1707738660, -0.1414506180, -0.1167624030, -0.0824592005, -0.0527726900, -0.0012965666, 0.0437856588, 0.1231754830");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0277254948, 0.0146914862, 0.0036726615, -0.0081637636, -0.0169015237, -0.0270880735, -0.0336416687, -0.0401283771, -0.0410668057, -0.0333291710", \
                        "0.0447259673, 0.0315285161, 0.0204137558, 0.0087361398, 0.0001986540, -0.0098879540, -0.0165513963, -0.0234028058, -0.0247297523, -0.0177264640", \
                        "0.0671525765, 0.0538974988, 0.0425076113, 0.0306102323, 0.0220092282, 0.0119053273, 0.0051582438, -0.0020657475, -0.0038653374, 0.0021708478", \
                        "0.0975336831, 0.0845048003, 0.0730885621, 0.0611042210, 0.0523030336, 0.0419321343, 0.0349380853, 0.0270514540, 0.0244177545, 0.0287141118", \
                        "0.1228845210, 0.1101166350, 0.0988067439, 0.0868982716, 0.0780012853, 0.0673884535, 0.0601654947, 0.0518194926, 0.0486199681, 0.0516146924", \
                        "0.1586873740, 0.1462414950, 0.1351835010, 0.1234339510, 0.1145677140, 0.1037236860, 0.0962116841, 0.0873078590, 0.0835310093, 0.0851463393", \
                        "0.1895010920, 0.1773141050, 0.1664803470, 0.1549033890, 0.1461497510, 0.1352413090, 0.1275542700, 0.1182403180, 0.1140566970, 0.1147868680", \
                        "0.2424790070, 0.2306159970, 0.2201266460, 0.2089045340, 0.2003606870, 0.1895735530, 0.1817349470, 0.1719309070, 0.1671837880, 0.1667516380", \
                        "0.2884731150, 0.2768101490, 0.2665724450, 0.2556551620, 0.2472733890, 0.2366968060, 0.2288566180, 0.2188002560, 0.2137075240, 0.2124799560", \
                        "0.3687647650, 0.3573517860, 0.3474733200, 0.3369838250, 0.3289141050, 0.3186718810, 0.3109979610, 0.3007576190, 0.2952555390, 0.2930135140");
                }
                fall_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0319527323, -0.0495661802, -0.0714546429, -0.0994197058, -0.1226712750, -0.1556634700, -0.1841336890, -0.2328698600, -0.2750456760, -0.3490582690", \
                        "-0.0187472130, -0.0360684044, -0.0575896651, -0.0854702795, -0.1086597590, -0.1417237130, -0.1702969520, -0.2193022910, -0.2615807570, -0.3354216190", \
                        "-0.0013802490, -0.0187575058, -0.0401485071, -0.0679284924, -0.0909178297, -0.1237090710, -0.1520571310, -0.2006628700, -0.2425549480, -0.3158128960", \
                        "0.0193169795, 0.0017360585, -0.0197417927, -0.0476549425, -0.0705292635, -0.1031758690, -0.1314556800, -0.1800099940, -0.2219218920, -0.2949938500", \
                        "0.0363843614, 0.0187912117, -0.0027864065, -0.0309159341, -0.0538389197, -0.0865083967, -0.1148220320, -0.1635372430, -0.2056608650, -0.2788915360", \
                        "0.0610835896, 0.0435238593, 0.0218789820, -0.0065031700, -0.0295832413, -0.0623223972, -0.0907027244, -0.1395994940, -0.1819881920, -0.2556358040", \
                        "0.0829640488, 0.0654189287, 0.0437566168, 0.0152356155, -0.0080141964, -0.0408318477, -0.0692698254, -0.1182969820, -0.1608597950, -0.2348960080", \
                        "0.1220429750, 0.1044861960, 0.0828210063, 0.0541725469, 0.0306686064, -0.0022657318, -0.0307912158, -0.0799668284, -0.1227086770, -0.1972115390", \
                        "0.1573035820, 0.1397051790, 0.1180319380, 0.0893407255, 0.0656900328, 0.0326591039, 0.0040696418, -0.0452010175, -0.0880295554, -0.1627648050", \
                        "0.2209824610, 0.2033692670, 0.1816683490, 0.1529503580, 0.1291171310, 0.0959696120, 0.0673080884, 0.0178985815, -0.0250540930, -0.1000680920");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.1202249324;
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
