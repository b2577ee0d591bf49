library ("kerf_sky130__tt_025C_1v80__kerf__buf_1") {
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
    cell ("kerf__buf_1") {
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
            capacitance : 0.0015414090;
            direction : input;
            fall_capacitance : 0.0015412759;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015415420;
        }
        pin ("Y") {
            direction : output;
            function : "A";
            max_capacitance : 0.1201523404;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0359773100, 0.0403573583, 0.0444831462, 0.0548311632, 0.0647939043, 0.0906243868, 0.1161699720, 0.1837006800, 0.2511384600, 0.4300743780, 0.6089922790, 1.0838917600, 1.5587916000", \
                        "0.0381608809, 0.0425119037, 0.0466100845, 0.0569449553, 0.0669084554, 0.0927715447, 0.1183401870, 0.1858912530, 0.2533356980, 0.4322746030, 0.6111935710, 1.0860931200, 1.5609927700", \
                        "0.0404195164, 0.0447417902, 0.0488166078, 0.0591147856, 0.0690869867, 0.0949792113, 0.1205727640, 0.1881594440, 0.2556170130, 0.4345692090, 0.6134912620, 1.0883947500, 1.5632951100", \
                        "0.0456494982, 0.0499213109, 0.0539569464, 0.0642207431, 0.0741907829, 0.1001468940, 0.1257965590, 0.1934600000, 0.2609508890, 0.4399388140, 0.6188729260, 1.0937849000, 1.5686896700", \
                        "0.0503451524, 0.0545963841, 0.0586196452, 0.0688576685, 0.0788255399, 0.1048058610, 0.1304839900, 0.1982057580, 0.2657245800, 0.4447420480, 0.6236878280, 1.0986128000, 1.5735211100", \
                        "0.0584712031, 0.0628274719, 0.0669101438, 0.0772714906, 0.0872520048, 0.1132276040, 0.1389358290, 0.2067270170, 0.2742927320, 0.4533641690, 0.6323321580, 1.1072793100, 1.5821959000", \
                        "0.0646521922, 0.0690641845, 0.0731706384, 0.0834955158, 0.0935390620, 0.1196618880, 0.1453709640, 0.2131913920, 0.2807816910, 0.4598919730, 0.6388772950, 1.1138426200, 1.5887662300", \
                        "0.0747976405, 0.0794237770, 0.0836275706, 0.0940020477, 0.1039991470, 0.1301106010, 0.1559859360, 0.2239493220, 0.2915643330, 0.4707225630, 0.6497336450, 1.1247287400, 1.5996641500", \
                        "0.0815742154, 0.0864772865, 0.0908220738, 0.1013267590, 0.1113257950, 0.1373644320, 0.1631932280, 0.2313543480, 0.2990258740, 0.4782014230, 0.6572269320, 1.1322407600, 1.6071846100", \
                        "0.0903029681, 0.0959678306, 0.1007514590, 0.1117397530, 0.1218424010, 0.1478075760, 0.1735531610, 0.2415999800, 0.3094315830, 0.4888562510, 0.6678898210, 1.1429233700, 1.6178775600", \
                        "0.0936239688, 0.1000176680, 0.1053232910, 0.1169936610, 0.1273168670, 0.1533176720, 0.1789986830, 0.2469559860, 0.3147423650, 0.4943142230, 0.6734526080, 1.1484857900, 1.6234429700", \
                        "0.0909666445, 0.0987676948, 0.1051722230, 0.1187514010, 0.1299346940, 0.1564279940, 0.1820577430, 0.2498664130, 0.3175810970, 0.4970387420, 0.6763105090, 1.1515984600, 1.6265465300", \
                        "0.0805298166, 0.0894832201, 0.0968198145, 0.1122279310, 0.1245743710, 0.1521031720, 0.1778432640, 0.2456066360, 0.3132978330, 0.4927038820, 0.6719269310, 1.1473712400, 1.6223938300");
                }
                rise_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0128898498, 0.0178454487, 0.0228078420, 0.0363021399, 0.0498850447, 0.0860666088, 0.1222836190, 0.2184068500, 0.3145216820, 0.5696403310, 0.8247547980, 1.5019179400, 2.1790844100", \
                        "0.0128905512, 0.0178465915, 0.0228423263, 0.0363028757, 0.0498821666, 0.0860667486, 0.1222843230, 0.2184049130, 0.3145223530, 0.5696404120, 0.8247556530, 1.5019183200, 2.1790844500", \
                        "0.0128953472, 0.0178600521, 0.0228288059, 0.0363071186, 0.0498868136, 0.0860681108, 0.1222832520, 0.2184067110, 0.3145220220, 0.5696407260, 0.8247553290, 1.5019182400, 2.1790845100", \
                        "0.0129429536, 0.0178842818, 0.0228736105, 0.0363080786, 0.0498886434, 0.0860714889, 0.1222835750, 0.2184047090, 0.3145204390, 0.5696405050, 0.8247557360, 1.5019181100, 2.1790842000", \
                        "0.0132578882, 0.0180651928, 0.0229951995, 0.0363625510, 0.0499056908, 0.0860717130, 0.1222848920, 0.2184068780, 0.3145204310, 0.5696406730, 0.8247554690, 1.5019181100, 2.1790845500", \
                        "0.0139527104, 0.0187037480, 0.0236612479, 0.0368040525, 0.0501979183, 0.0861400263, 0.1222918630, 0.2184062860, 0.3145223080, 0.5696397160, 0.8247559280, 1.5019183800, 2.1790842500", \
                        "0.0145801010, 0.0192671857, 0.0240249843, 0.0371603725, 0.0505479501, 0.0864222645, 0.1224861820, 0.2184076920, 0.3145215740, 0.5696405890, 0.8247553610, 1.5019183500, 2.1790846000", \
                        "0.0162468441, 0.0205744115, 0.0251029905, 0.0377487296, 0.0509405794, 0.0868639723, 0.1228918070, 0.2187434920, 0.3146651750, 0.5696408960, 0.8247555630, 1.5019182200, 2.1790846000", \
                        "0.0179337425, 0.0220302784, 0.0263482604, 0.0385151643, 0.0514221057, 0.0869810338, 0.1231071000, 0.2190150250, 0.3149459060, 0.5697007810, 0.8247553120, 1.5019184400, 2.1790845300", \
                        "0.0216977757, 0.0256037661, 0.0295009272, 0.0406672987, 0.0528711546, 0.0875328607, 0.1233313410, 0.2193376930, 0.3153650570, 0.5701449540, 0.8250163490, 1.5019180500, 2.1790845500", \
                        "0.0250197535, 0.0290389164, 0.0327979172, 0.0432146438, 0.0547143220, 0.0883394002, 0.1237255980, 0.2194374670, 0.3155453970, 0.5704357750, 0.8253116090, 1.5020324600, 2.1790845600", \
                        "0.0314540501, 0.0359646602, 0.0399165309, 0.0496181282, 0.0599312887, 0.0910742644, 0.1252372810, 0.2199472990, 0.3158317130, 0.5708219210, 0.8257744060, 1.5025011400, 2.1793776900", \
                        "0.0368627508, 0.0418891360, 0.0461938623, 0.0560870459, 0.0657421359, 0.0947948893, 0.1275381350, 0.2208323720, 0.3163810160, 0.5710840720, 0.8260572150, 1.5028172200, 2.1796887800");
                }
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0432493625, 0.0466714944, 0.0497036597, 0.0567612855, 0.0631164687, 0.0788270409, 0.0940134264, 0.1338698830, 0.1736071790, 0.2789848930, 0.3842394620, 0.6624839170, 0.9389933840", \
                        "0.0458871117, 0.0492965703, 0.0523226192, 0.0593737807, 0.0657295092, 0.0814470732, 0.0966359802, 0.1364956490, 0.1762353990, 0.2816136090, 0.3868715860, 0.6651391410, 0.9416806170", \
                        "0.0486727989, 0.0520742640, 0.0550905169, 0.0621355624, 0.0684942705, 0.0842179907, 0.0994126387, 0.1392794820, 0.1790217330, 0.2844034050, 0.3896652770, 0.6679569920, 0.9445287180", \
                        "0.0553651018, 0.0587374118, 0.0617405960, 0.0687761560, 0.0751429612, 0.0908932440, 0.1061052210, 0.1459933650, 0.1857445670, 0.2911371790, 0.3964099930, 0.6747573860, 0.9513992040", \
                        "0.0622026046, 0.0655555120, 0.0685462318, 0.0755848265, 0.0819646892, 0.0977431948, 0.1129751290, 0.1528911080, 0.1926549100, 0.2980607910, 0.4033447040, 0.6817466190, 0.9584579690", \
                        "0.0773358239, 0.0807315341, 0.0837478826, 0.0908400975, 0.0972602297, 0.1131134430, 0.1283832860, 0.1683499280, 0.2081358010, 0.3135695970, 0.4188767420, 0.6973970890, 0.9742648440", \
                        "0.0902689519, 0.0938189990, 0.0969676080, 0.1043506540, 0.1109320430, 0.1269213040, 0.1422270400, 0.1822179430, 0.2220157680, 0.3274666760, 0.4327909450, 0.7114173410, 0.9884324430", \
                        "0.1151916670, 0.1190733420, 0.1224170770, 0.1300966730, 0.1369273400, 0.1534492370, 0.1691263160, 0.2093332170, 0.2491277200, 0.3545784190, 0.4599229350, 0.7387489870, 1.0160779000", \
                        "0.1359668390, 0.1402413500, 0.1438407350, 0.1518745700, 0.1588940660, 0.1756589300, 0.1913940090, 0.2320459110, 0.2720237950, 0.3774454800, 0.4827916250, 0.7617694580, 1.0393765300", \
                        "0.1754303640, 0.1804971100, 0.1847041950, 0.1937369470, 0.2012613630, 0.2186422500, 0.2346052010, 0.2752665380, 0.3154352510, 0.4215431300, 0.5268557510, 0.8060458410, 1.0841731700", \
                        "0.2084846020, 0.2141859350, 0.2189025860, 0.2289228750, 0.2370402080, 0.2551075430, 0.2713444680, 0.3121439660, 0.3522433540, 0.4583329700, 0.5642078770, 0.8434900640, 1.1219951100", \
                        "0.2730460470, 0.2798295610, 0.2854498490, 0.2973168790, 0.3067644610, 0.3267122580, 0.3436879910, 0.3850378120, 0.4251067050, 0.5309284460, 0.6366702190, 0.9170795610, 1.1960776900", \
                        "0.3292865150, 0.3368976390, 0.3432095570, 0.3565307280, 0.3670967360, 0.3890090760, 0.4069107110, 0.4490462340, 0.4892268780, 0.5949048800, 0.7005175750, 0.9807735240, 1.2607546000");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0096478136, 0.0124493559, 0.0151863380, 0.0222603120, 0.0293089295, 0.0482905179, 0.0675897428, 0.1195103700, 0.1717507050, 0.3106263160, 0.4495272260, 0.8182123860, 1.1868993100", \
                        "0.0096323813, 0.0124519595, 0.0151868885, 0.0222667386, 0.0293249215, 0.0482900694, 0.0675903541, 0.1195131500, 0.1717497750, 0.3106271730, 0.4495271120, 0.8182124190, 1.1868987800", \
                        "0.0096591734, 0.0124657663, 0.0151944577, 0.0222700736, 0.0293116046, 0.0482938902, 0.0675860339, 0.1195110680, 0.1717517840, 0.3106284270, 0.4495268950, 0.8182123940, 1.1868989300", \
                        "0.0096829308, 0.0124880207, 0.0152292940, 0.0223140620, 0.0293418438, 0.0482919387, 0.0675943095, 0.1195133940, 0.1717508580, 0.3106287090, 0.4495268200, 0.8182123780, 1.1868991600", \
                        "0.0097247622, 0.0125565057, 0.0152744732, 0.0223482077, 0.0293784082, 0.0483099762, 0.0675970283, 0.1195114570, 0.1717512760, 0.3106272920, 0.4495272620, 0.8182123920, 1.1868991300", \
                        "0.0103479540, 0.0130428665, 0.0157029153, 0.0226219649, 0.0295970423, 0.0484083974, 0.0676431235, 0.1195231360, 0.1717554760, 0.3106263420, 0.4495270760, 0.8182124670, 1.1868993000", \
                        "0.0112522949, 0.0140188120, 0.0166909061, 0.0235692901, 0.0303939711, 0.0488437859, 0.0678697623, 0.1195624720, 0.1717641150, 0.3106274400, 0.4495270760, 0.8182123520, 1.1868990000", \
                        "0.0132965969, 0.0158913836, 0.0184545255, 0.0251693020, 0.0319687094, 0.0504464884, 0.0691968869, 0.1202410010, 0.1720265720, 0.3106331260, 0.4495257390, 0.8182123870, 1.1868989600", \
                        "0.0153207906, 0.0178864976, 0.0203274363, 0.0267547784, 0.0333109038, 0.0513604426, 0.0701279804, 0.1210857690, 0.1727427780, 0.3108419040, 0.4495315880, 0.8182119360, 1.1868991400", \
                        "0.0192726062, 0.0220937004, 0.0245348241, 0.0305727538, 0.0366509266, 0.0537046204, 0.0717702058, 0.1221768900, 0.1739631520, 0.3118987650, 0.4503010450, 0.8182147650, 1.1868992800", \
                        "0.0225073455, 0.0256002457, 0.0282146994, 0.0342504655, 0.0400270409, 0.0562315814, 0.0736414735, 0.1230257460, 0.1743535210, 0.3126386630, 0.4510132870, 0.8188013030, 1.1869046200", \
                        "0.0283743595, 0.0320299912, 0.0350371886, 0.0416025980, 0.0473269802, 0.0622928202, 0.0784010745, 0.1254867490, 0.1756814250, 0.3131162200, 0.4519844500, 0.8199213470, 1.1879965500", \
                        "0.0330921051, 0.0372103295, 0.0405647586, 0.0477559044, 0.0537543797, 0.0683195372, 0.0834974116, 0.1284656870, 0.1774696360, 0.3136377590, 0.4521133920, 0.8206781630, 1.1887518400");
                }
            }
        }
    }
}
