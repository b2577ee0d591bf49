library ("kerf_sky130__tt_025C_1v80__kerf__dlxtg_1") {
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
    cell ("kerf__dlxtg_1") {
        area : 13.7632000000;
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "GATE";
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
        pin ("D") {
            capacitance : 0.0015414612;
            direction : input;
            fall_capacitance : 0.0015413553;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015415672;
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0409551743, 0.0527378988, 0.0660168651, 0.0841651058, 0.0987107783, 0.1179797470, 0.1327065410, 0.1534254130, 0.1666678120, 0.1799775730", \
                        "0.0195600418, 0.0318356279, 0.0460974212, 0.0650055866, 0.0799496096, 0.0995381689, 0.1144729150, 0.1354558790, 0.1488394690, 0.1623129770", \
                        "-0.0048739301, 0.0073063920, 0.0216810476, 0.0407852047, 0.0559190883, 0.0756784124, 0.0907393967, 0.1119317000, 0.1255044290, 0.1392937740", \
                        "-0.0345021290, -0.0228531097, -0.0095988852, 0.0089620888, 0.0241440059, 0.0441395624, 0.0593640422, 0.0807641503, 0.0945007857, 0.1086000280", \
                        "-0.0591937435, -0.0475126414, -0.0348406051, -0.0170011068, -0.0021549398, 0.0177978697, 0.0331423676, 0.0548019307, 0.0687343102, 0.0831285029", \
                        "-0.0939753164, -0.0824774300, -0.0701426480, -0.0528658920, -0.0385083894, -0.0190657866, -0.0037995125, 0.0181309729, 0.0324213445, 0.0473904202", \
                        "-0.1236040670, -0.1123701580, -0.1002221510, -0.0832190524, -0.0690883525, -0.0500158765, -0.0350127405, -0.0130976910, 0.0014439285, 0.0169706538", \
                        "-0.1735461250, -0.1626988490, -0.1509272720, -0.1343798900, -0.1205311540, -0.1017506260, -0.0870495668, -0.0654699218, -0.0508003449, -0.0346220315", \
                        "-0.2160355230, -0.2054902120, -0.1941107220, -0.1779686180, -0.1643919090, -0.1457836320, -0.1311531910, -0.1097717380, -0.0952072311, -0.0788424377", \
                        "-0.2890742520, -0.2791356790, -0.2685587310, -0.2532628790, -0.2401604150, -0.2219211690, -0.2073677530, -0.1860442610, -0.1716188820, -0.1553336270");
                }
                fall_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0950957698, 0.1118326600, 0.1329333710, 0.1632429500, 0.1907321620, 0.2298864400, 0.2644221660, 0.3247668040, 0.3775382800, 0.4692000740", \
                        "0.0799334756, 0.0967187431, 0.1179221840, 0.1484634620, 0.1759265700, 0.2150475680, 0.2495158750, 0.3096738150, 0.3622323480, 0.4536495390", \
                        "0.0691343360, 0.0858875020, 0.1070541540, 0.1372480560, 0.1642000810, 0.2024838140, 0.2361451850, 0.2950846440, 0.3467587310, 0.4370952710", \
                        "0.0584338243, 0.0750629110, 0.0962796733, 0.1264469750, 0.1534170800, 0.1915739040, 0.2242534810, 0.2805517250, 0.3303227760, 0.4185758710", \
                        "0.0515036074, 0.0676129269, 0.0881227900, 0.1171870000, 0.1435289540, 0.1818906760, 0.2152796030, 0.2713590750, 0.3186713260, 0.4041525480", \
                        "0.0428266554, 0.0582442629, 0.0777751089, 0.1053417580, 0.1304147280, 0.1671093980, 0.1996800010, 0.2575529460, 0.3062359520, 0.3851462790", \
                        "0.0356137901, 0.0503877092, 0.0690100888, 0.0952987570, 0.1193808890, 0.1548069950, 0.1861932690, 0.2425800080, 0.2929375430, 0.3722391430", \
                        "0.0230848935, 0.0366644575, 0.0536530720, 0.0777051343, 0.1000768040, 0.1334144140, 0.1629991440, 0.2163646160, 0.2648020850, 0.3516948040", \
                        "0.0118931096, 0.0243284889, 0.0398198105, 0.0618912649, 0.0827659480, 0.1142726180, 0.1423699150, 0.1933309070, 0.2397983520, 0.3251526820", \
                        "-0.0084907966, 0.0017743065, 0.0145269846, 0.0330462972, 0.0512666508, 0.0795593141, 0.1050595950, 0.1520450020, 0.1952475520, 0.2755624150");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0068195697, -0.0214372522, -0.0377922987, -0.0576731194, -0.0730790151, -0.0925594232, -0.1070760590, -0.1271340360, -0.1397298250, -0.1520001350", \
                        "0.0094382801, -0.0037497770, -0.0194486908, -0.0392523766, -0.0547359000, -0.0742997845, -0.0888701310, -0.1090350850, -0.1217385550, -0.1341792770", \
                        "0.0309412985, 0.0178884804, 0.0031934672, -0.0158690039, -0.0311780664, -0.0507525845, -0.0653824449, -0.0856403107, -0.0984309366, -0.1110679500", \
                        "0.0594825999, 0.0463749190, 0.0322796051, 0.0141703822, -0.0006267149, -0.0199954184, -0.0346842555, -0.0551653032, -0.0681438274, -0.0810560059", \
                        "0.0830792703, 0.0700747248, 0.0562154217, 0.0386143647, 0.0242632760, 0.0052960291, -0.0093174022, -0.0299598602, -0.0431531087, -0.0563812737", \
                        "0.1160514140, 0.1032967160, 0.0897207446, 0.0726706756, 0.0587310913, 0.0403260824, 0.0260252214, 0.0054199431, -0.0080108350, -0.0217518607", \
                        "0.1441375470, 0.1316267650, 0.1183613200, 0.1017085050, 0.0880680341, 0.0699891531, 0.0559608727, 0.0355973670, 0.0221053277, 0.0080017135", \
                        "0.1919599630, 0.1799068600, 0.1672956590, 0.1512732140, 0.1381015710, 0.1204776550, 0.1067689030, 0.0868861880, 0.0735444055, 0.0591266967", \
                        "0.2333325050, 0.2216900630, 0.2096585710, 0.1941993740, 0.1814315650, 0.1641747800, 0.1506721640, 0.1310839250, 0.1179458230, 0.1035204970", \
                        "0.3058663080, 0.2948075540, 0.2836949860, 0.2692826280, 0.2571468540, 0.2405697490, 0.2273855700, 0.2081488970, 0.1952489230, 0.1810309770");
                }
                fall_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0617570259, -0.0793858445, -0.1013922010, -0.1325858870, -0.1594897250, -0.1981213320, -0.2318070860, -0.2898618470, -0.3399756760, -0.4263998740", \
                        "-0.0482884156, -0.0659340097, -0.0880548585, -0.1190388950, -0.1457468770, -0.1840440600, -0.2174726400, -0.2752258130, -0.3252049160, -0.4114984660", \
                        "-0.0331222497, -0.0507236538, -0.0725652774, -0.1030637190, -0.1294198970, -0.1671898270, -0.2001931260, -0.2572641280, -0.3067037690, -0.3920433480", \
                        "-0.0146408689, -0.0320912545, -0.0535519760, -0.0835588511, -0.1095824310, -0.1468194620, -0.1793940730, -0.2357430910, -0.2845388620, -0.3685811400", \
                        "0.0013400833, -0.0160836059, -0.0373960718, -0.0671044163, -0.0929034191, -0.1297419980, -0.1619855620, -0.2177782470, -0.2660662950, -0.3491862220", \
                        "0.0249149316, 0.0074152454, -0.0138754663, -0.0433299205, -0.0689005784, -0.1052784360, -0.1371285970, -0.1922362890, -0.2399356290, -0.3222078720", \
                        "0.0459354913, 0.0283919642, 0.0070614357, -0.0222784930, -0.0477356083, -0.0838261731, -0.1154111280, -0.1700647640, -0.2174005360, -0.2992327590", \
                        "0.0832008242, 0.0656849942, 0.0443164063, 0.0150727526, -0.0103009998, -0.0461084834, -0.0773895849, -0.1315106930, -0.1784419440, -0.2597971610", \
                        "0.1165637890, 0.0990921304, 0.0777402732, 0.0485656086, 0.0232102578, -0.0124856088, -0.0436282256, -0.0974707439, -0.1441852630, -0.2252773310", \
                        "0.1767359800, 0.1592910470, 0.1379832780, 0.1089375960, 0.0836161991, 0.0479805250, 0.0169433502, -0.0366732251, -0.0831895231, -0.1640028020");
                }
            }
        }
        pin ("GATE") {
            clock : true;
            capacitance : 0.0015414726;
            direction : input;
            fall_capacitance : 0.0015413970;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015415481;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.1201213829;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0756545135, 0.0815088446, 0.0867413943, 0.0990922257, 0.1103347700, 0.1384275190, 0.1649627840, 0.2331072520, 0.3007064630, 0.4798147700, 0.6588033470, 1.1337775800, 1.6087064000", \
                        "0.0778781105, 0.0837328076, 0.0889641514, 0.1013148580, 0.1125560410, 0.1406497890, 0.1671868620, 0.2353338700, 0.3029336890, 0.4820410120, 0.6610294430, 1.1360025900, 1.6109309800", \
                        "0.0801425790, 0.0859972791, 0.0912286385, 0.1035764020, 0.1148158780, 0.1429085840, 0.1694468350, 0.2375986400, 0.3051993490, 0.4843081460, 0.6632960570, 1.1382690900, 1.6131973600", \
                        "0.0852527976, 0.0911050859, 0.0963359013, 0.1086745270, 0.1199041660, 0.1479891040, 0.1745301710, 0.2426909630, 0.3102982780, 0.4894139330, 0.6684051970, 1.1433801900, 1.6183094100", \
                        "0.0900977235, 0.0959473433, 0.1011725530, 0.1134966470, 0.1247166170, 0.1527873080, 0.1793297440, 0.2475022970, 0.3151192220, 0.4942480120, 0.6732441160, 1.1482245700, 1.6231555700", \
                        "0.1005252420, 0.1063596930, 0.1115711100, 0.1238662070, 0.1350649040, 0.1631138930, 0.1896590400, 0.2578588300, 0.3254995530, 0.5046637180, 0.6836760940, 1.1586740300, 1.6336116600", \
                        "0.1100262300, 0.1159115690, 0.1211467480, 0.1334610840, 0.1446611370, 0.1727031900, 0.1992490590, 0.2674668950, 0.3351266930, 0.5143226470, 0.6933511340, 1.1683671500, 1.6433120400", \
                        "0.1280071360, 0.1341783360, 0.1396200000, 0.1522825010, 0.1636772640, 0.1919501670, 0.2185298390, 0.2867695410, 0.3544535250, 0.5337017700, 0.7127603160, 1.1878127900, 1.6627730900", \
                        "0.1423132640, 0.1487584360, 0.1543953500, 0.1673874390, 0.1789678970, 0.2075208190, 0.2342794830, 0.3026324900, 0.3703250630, 0.5496006930, 0.7286799350, 1.2037603700, 1.6787335200", \
                        "0.1664577100, 0.1736017490, 0.1797280900, 0.1935245890, 0.2055589950, 0.2347205530, 0.2616919390, 0.3302767500, 0.3981571530, 0.5774837090, 0.7565843980, 1.2317047800, 1.7066983900", \
                        "0.1828705510, 0.1907725240, 0.1974312030, 0.2121013580, 0.2246234380, 0.2544482760, 0.2816651490, 0.3503546870, 0.4181999520, 0.5977810000, 0.7768870430, 1.2520246400, 1.7270302900", \
                        "0.2046717750, 0.2141764930, 0.2220879270, 0.2389633700, 0.2527548030, 0.2843179500, 0.3121987340, 0.3812589820, 0.4490697930, 0.6285919960, 0.8079225680, 1.2831915500, 1.7582059700", \
                        "0.2139470870, 0.2247783900, 0.2337770080, 0.2528039630, 0.2680076850, 0.3016094380, 0.3303016110, 0.3998966160, 0.4677205530, 0.6471609110, 0.8264386970, 1.3019692300, 1.7769790900");
                }
                rise_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0192492669, 0.0245393768, 0.0295954977, 0.0427710434, 0.0561641428, 0.0910528784, 0.1260817150, 0.2201529950, 0.3154527610, 0.5702547310, 0.8253620170, 1.5025294300, 2.1796976200", \
                        "0.0192641484, 0.0245394873, 0.0295924538, 0.0427851687, 0.0561596533, 0.0910521399, 0.1260813230, 0.2201518890, 0.3154533530, 0.5702545270, 0.8253622850, 1.5025291600, 2.1796975300", \
                        "0.0192553102, 0.0245458522, 0.0296049404, 0.0427661164, 0.0561612917, 0.0910531488, 0.1260775770, 0.2201530160, 0.3154532160, 0.5702545470, 0.8253627230, 1.5025294000, 2.1796974100", \
                        "0.0192619440, 0.0245463032, 0.0296107473, 0.0427934863, 0.0561748734, 0.0910586569, 0.1260834390, 0.2201552750, 0.3154537610, 0.5702536000, 0.8253621780, 1.5025296200, 2.1796973500", \
                        "0.0192604994, 0.0245526986, 0.0296052844, 0.0427964887, 0.0561719755, 0.0910598634, 0.1260888470, 0.2201557590, 0.3154533400, 0.5702550150, 0.8253624120, 1.5025296100, 2.1796976000", \
                        "0.0193084592, 0.0246019712, 0.0296568581, 0.0428427876, 0.0562196477, 0.0910900715, 0.1261051980, 0.2201583550, 0.3154545060, 0.5702549590, 0.8253627420, 1.5025291700, 2.1796975600", \
                        "0.0197024244, 0.0249328337, 0.0299358975, 0.0430386615, 0.0563547530, 0.0911593797, 0.1261429650, 0.2201690700, 0.3154561140, 0.5702551580, 0.8253620510, 1.5025295700, 2.1796976000", \
                        "0.0210081595, 0.0262853159, 0.0312939340, 0.0443067683, 0.0574619070, 0.0918443861, 0.1265567420, 0.2202585770, 0.3154779030, 0.5702558560, 0.8253623270, 1.5025296400, 2.1796975700", \
                        "0.0223544406, 0.0276103487, 0.0325998921, 0.0454846055, 0.0585668274, 0.0927684380, 0.1272721090, 0.2206223600, 0.3156261910, 0.5702599440, 0.8253630160, 1.5025296100, 2.1796973900", \
                        "0.0256953674, 0.0308999907, 0.0357933082, 0.0483526327, 0.0611224384, 0.0946011312, 0.1286833730, 0.2214723270, 0.3161892030, 0.5705126620, 0.8254053740, 1.5025296300, 2.1796975700", \
                        "0.0289877980, 0.0342824648, 0.0391501491, 0.0513813392, 0.0638361804, 0.0965653773, 0.1300888270, 0.2220935740, 0.3166472030, 0.5707900330, 0.8256868200, 1.5025320400, 2.1796975200", \
                        "0.0356988690, 0.0416167628, 0.0466908744, 0.0587404275, 0.0706055810, 0.1015844760, 0.1337718990, 0.2236860100, 0.3173699710, 0.5712337800, 0.8260992400, 1.5029194800, 2.1798349600", \
                        "0.0412865510, 0.0479226788, 0.0534602568, 0.0659487726, 0.0776495963, 0.1072392180, 0.1380657720, 0.2256777550, 0.3183407610, 0.5714117540, 0.8263747500, 1.5032019800, 2.1801317100");
                }
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.1084456700, 0.1160972740, 0.1225576910, 0.1365613210, 0.1480496160, 0.1727481400, 0.1931900770, 0.2397154810, 0.2820378600, 0.3891701270, 0.4946146580, 0.7727910560, 1.0491936600", \
                        "0.1112514470, 0.1189000310, 0.1253630240, 0.1393684780, 0.1508561320, 0.1755585360, 0.1960048170, 0.2425297250, 0.2848527530, 0.3919853860, 0.4974303610, 0.7756320650, 1.0520664100", \
                        "0.1141307980, 0.1217711930, 0.1282321520, 0.1422331310, 0.1537258770, 0.1784293490, 0.1988753000, 0.2454043870, 0.2877259090, 0.3948594990, 0.5003101270, 0.7785366360, 1.0550033700", \
                        "0.1208310010, 0.1284720830, 0.1349273780, 0.1489176590, 0.1604072220, 0.1851181730, 0.2055702970, 0.2521080610, 0.2944316850, 0.4015695910, 0.5070289850, 0.7853123340, 1.0618526300", \
                        "0.1275925200, 0.1352193410, 0.1416664280, 0.1556478400, 0.1671331200, 0.1918515380, 0.2123123510, 0.2588628250, 0.3011924210, 0.4083365490, 0.5138053780, 0.7921452820, 1.0687584300", \
                        "0.1430616120, 0.1506721970, 0.1571026110, 0.1710543790, 0.1825364000, 0.2072768410, 0.2277625350, 0.2743490240, 0.3166955320, 0.4238611180, 0.5293516100, 0.8078140500, 1.0845903800", \
                        "0.1582217990, 0.1658115840, 0.1722262520, 0.1861619400, 0.1976433130, 0.2224082460, 0.2429188690, 0.2895431690, 0.3319088060, 0.4390966410, 0.5446081000, 0.8231850240, 1.1001166200", \
                        "0.1907272450, 0.1983823820, 0.2048274920, 0.2188137490, 0.2303295560, 0.2551793680, 0.2757508400, 0.3224656870, 0.3648744800, 0.4721120720, 0.5776623760, 0.8564660800, 1.1337272300", \
                        "0.2188511470, 0.2267683310, 0.2334329650, 0.2478103610, 0.2595343390, 0.2846414480, 0.3053292390, 0.3521732680, 0.3946333670, 0.5019168840, 0.6074947300, 0.8864782140, 1.1640317400", \
                        "0.2739352480, 0.2823243260, 0.2893608410, 0.3044810760, 0.3167807300, 0.3429785440, 0.3643285250, 0.4120945220, 0.4548869320, 0.5623761790, 0.6679948220, 0.9472582960, 1.2253627200", \
                        "0.3208897420, 0.3297369470, 0.3371440240, 0.3529910040, 0.3658095910, 0.3929444280, 0.4148712040, 0.4634937400, 0.5068345790, 0.6149980950, 0.7206967240, 1.0001141100, 1.2786239000", \
                        "0.4119575420, 0.4219158200, 0.4301882270, 0.4477120440, 0.4616970080, 0.4909129830, 0.5141056060, 0.5645897350, 0.6088471280, 0.7179474210, 0.8241543900, 1.1041586700, 1.3832137500", \
                        "0.4891024480, 0.5001503600, 0.5092986430, 0.5285289710, 0.5437106240, 0.5750160650, 0.5994403690, 0.6517133990, 0.6968727920, 0.8068343110, 0.9131559200, 1.1935588900, 1.4731378200");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0272672974, 0.0320056694, 0.0360762109, 0.0454226688, 0.0535853813, 0.0726756699, 0.0904363894, 0.1370219740, 0.1848924920, 0.3173567850, 0.4536738060, 0.8206214860, 1.1891047300", \
                        "0.0272669708, 0.0320041802, 0.0360747768, 0.0454228036, 0.0535775030, 0.0726753816, 0.0904357885, 0.1370216300, 0.1848920400, 0.3173566170, 0.4536734630, 0.8206213760, 1.1891049300", \
                        "0.0272777041, 0.0320027296, 0.0360799136, 0.0454240288, 0.0535888250, 0.0726776578, 0.0904375317, 0.1370217620, 0.1848919640, 0.3173564700, 0.4536734350, 0.8206212890, 1.1891047000", \
                        "0.0272678558, 0.0320085196, 0.0360726350, 0.0454375844, 0.0536052740, 0.0726886286, 0.0904454246, 0.1370232290, 0.1848930420, 0.3173551210, 0.4536720750, 0.8206214480, 1.1891045300", \
                        "0.0272753024, 0.0320230175, 0.0360902619, 0.0454433770, 0.0536253966, 0.0727071556, 0.0904576025, 0.1370315150, 0.1848952400, 0.3173567520, 0.4536728790, 0.8206208890, 1.1891050800", \
                        "0.0272719540, 0.0320315456, 0.0361255320, 0.0455160543, 0.0536958879, 0.0727669701, 0.0905092069, 0.1370468650, 0.1849031060, 0.3173578870, 0.4536725190, 0.8206204600, 1.1891047300", \
                        "0.0273258150, 0.0320886653, 0.0362071537, 0.0455994951, 0.0537845108, 0.0728371989, 0.0905615855, 0.1370681730, 0.1849138990, 0.3173598650, 0.4536725470, 0.8206199770, 1.1891046800", \
                        "0.0280831000, 0.0327875600, 0.0368316223, 0.0461123308, 0.0542242155, 0.0731493438, 0.0907992372, 0.1371867520, 0.1849796110, 0.3173798950, 0.4536793830, 0.8206197600, 1.1891043900", \
                        "0.0294800650, 0.0343012259, 0.0383956676, 0.0475834741, 0.0555194986, 0.0740505119, 0.0914429252, 0.1375171260, 0.1851775610, 0.3174503540, 0.4537068060, 0.8206219940, 1.1891045200", \
                        "0.0321455919, 0.0371639504, 0.0413790559, 0.0507814840, 0.0588427266, 0.0773452990, 0.0945359055, 0.1397771990, 0.1867739190, 0.3180584270, 0.4539546390, 0.8206491130, 1.1891075100", \
                        "0.0348867988, 0.0400093603, 0.0443008489, 0.0538227799, 0.0619247103, 0.0803248312, 0.0973581720, 0.1423039840, 0.1890420440, 0.3194871430, 0.4547847160, 0.8207574160, 1.1891208600", \
                        "0.0414593266, 0.0467728699, 0.0511837880, 0.0608424349, 0.0689506974, 0.0870582192, 0.1037037220, 0.1475201570, 0.1933077510, 0.3224506580, 0.4569638790, 0.8218320840, 1.1896165900", \
                        "0.0479211595, 0.0535066108, 0.0581045284, 0.0679578100, 0.0760853691, 0.0938039775, 0.1100012510, 0.1526876300, 0.1975302920, 0.3248154260, 0.4585366100, 0.8227911150, 1.1903703800");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.1102316340, 0.1160799800, 0.1212987400, 0.1336073780, 0.1448008610, 0.1728162550, 0.1993305970, 0.2674930070, 0.3351238390, 0.5142938820, 0.6933177480, 1.1683332800, 1.6432807900", \
                        "0.1124463080, 0.1182941670, 0.1235151490, 0.1358222940, 0.1470155670, 0.1750293200, 0.2015454860, 0.2697076840, 0.3373402550, 0.5165107990, 0.6955332080, 1.1705509000, 1.6454988600", \
                        "0.1147268560, 0.1205748940, 0.1257959880, 0.1381025680, 0.1492968620, 0.1773124340, 0.2038260410, 0.2719892100, 0.3396211600, 0.5187908930, 0.6978137510, 1.1728314300, 1.6477786300", \
                        "0.1201262360, 0.1259710780, 0.1311909700, 0.1435003110, 0.1546943170, 0.1827094100, 0.2092243610, 0.2773838380, 0.3450154460, 0.5241858640, 0.7032083810, 1.1782255700, 1.6531745800", \
                        "0.1254488800, 0.1312959400, 0.1365168390, 0.1488250470, 0.1600210270, 0.1880357060, 0.2145499430, 0.2827087280, 0.3503400680, 0.5295096570, 0.7085324900, 1.1835493100, 1.6584978800", \
                        "0.1358100290, 0.1416582350, 0.1468784130, 0.1591859940, 0.1703842720, 0.1984015560, 0.2249135510, 0.2930703130, 0.3606998780, 0.5398695610, 0.7188909740, 1.1939078700, 1.6688572700", \
                        "0.1438133800, 0.1496613780, 0.1548826280, 0.1671914450, 0.1783904620, 0.2064090260, 0.2329231070, 0.3010761070, 0.3687042270, 0.5478726110, 0.7268949440, 1.2019124000, 1.6768565300", \
                        "0.1575187640, 0.1633683070, 0.1685871610, 0.1808977610, 0.1920950590, 0.2201161150, 0.2466319990, 0.3147825790, 0.3824068250, 0.5615722650, 0.7405946760, 1.2156121600, 1.6905617400", \
                        "0.1674439660, 0.1732925890, 0.1785155310, 0.1908278600, 0.2020271680, 0.2300525590, 0.2565648800, 0.3247131170, 0.3923370520, 0.5715005750, 0.7505216100, 1.2255392500, 1.7004885100", \
                        "0.1825242910, 0.1883752350, 0.1935995450, 0.2059133410, 0.2171151250, 0.2451446900, 0.2716608430, 0.3398114830, 0.4074307210, 0.5865907870, 0.7656117270, 1.2406289300, 1.7155783400", \
                        "0.1913047350, 0.1971565400, 0.2023812720, 0.2146972210, 0.2258988620, 0.2539319150, 0.2804516380, 0.3486008340, 0.4162218520, 0.5953789600, 0.7743994020, 1.2494164600, 1.7243662300", \
                        "0.1988693960, 0.2047248820, 0.2099502420, 0.2222681480, 0.2334685820, 0.2615048290, 0.2880305530, 0.3561851000, 0.4238063500, 0.6029657160, 0.7819858390, 1.2570024800, 1.7319525300", \
                        "0.1965381870, 0.2023926990, 0.2076197580, 0.2199369570, 0.2311345700, 0.2591718950, 0.2857025800, 0.3538594430, 0.4214823920, 0.6006425250, 0.7796631250, 1.2546816400, 1.7296313000");
                }
                rise_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0192734951, 0.0245903769, 0.0296513493, 0.0428263518, 0.0562048945, 0.0910932950, 0.1261062130, 0.2201665150, 0.3154563940, 0.5702550450, 0.8253620170, 1.5025292400, 2.1796971200", \
                        "0.0193050219, 0.0245811346, 0.0296503322, 0.0428334622, 0.0562080496, 0.0910887039, 0.1261086880, 0.2201637950, 0.3154553350, 0.5702552040, 0.8253621930, 1.5025292400, 2.1796974600", \
                        "0.0192945047, 0.0245878936, 0.0296396275, 0.0428322627, 0.0562038894, 0.0910940071, 0.1261076060, 0.2201646590, 0.3154561070, 0.5702551890, 0.8253626490, 1.5025290100, 2.1796973300", \
                        "0.0193062230, 0.0245902068, 0.0296445793, 0.0428191313, 0.0562176865, 0.0910947295, 0.1261060940, 0.2201652220, 0.3154562960, 0.5702541630, 0.8253621140, 1.5025293800, 2.1796973200", \
                        "0.0192858788, 0.0245808418, 0.0296556546, 0.0428312117, 0.0562163907, 0.0910916375, 0.1261077100, 0.2201637750, 0.3154561750, 0.5702550400, 0.8253627090, 1.5025295300, 2.1796973000", \
                        "0.0192933427, 0.0245850820, 0.0296515405, 0.0428387955, 0.0562021232, 0.0910921983, 0.1261061880, 0.2201643960, 0.3154563080, 0.5702550820, 0.8253626530, 1.5025293000, 2.1796972800", \
                        "0.0193088438, 0.0245844761, 0.0296390016, 0.0428301943, 0.0562050918, 0.0910936472, 0.1261082090, 0.2201664840, 0.3154557040, 0.5702555940, 0.8253627400, 1.5025294200, 2.1796975200", \
                        "0.0192810029, 0.0245905318, 0.0296364678, 0.0428158663, 0.0562063135, 0.0910846288, 0.1261092090, 0.2201661830, 0.3154556200, 0.5702544300, 0.8253628490, 1.5025294600, 2.1796972800", \
                        "0.0193089477, 0.0245946674, 0.0296549160, 0.0428254535, 0.0562039959, 0.0910816208, 0.1261062410, 0.2201599730, 0.3154557950, 0.5702556060, 0.8253622290, 1.5025296500, 2.1796975400", \
                        "0.0193221765, 0.0246050947, 0.0296695833, 0.0428259731, 0.0562131971, 0.0910902338, 0.1261068600, 0.2201646480, 0.3154540100, 0.5702533010, 0.8253623440, 1.5025292000, 2.1796975400", \
                        "0.0193329185, 0.0246190679, 0.0296767934, 0.0428309750, 0.0562264182, 0.0910919131, 0.1261095850, 0.2201682840, 0.3154554910, 0.5702532130, 0.8253614820, 1.5025295700, 2.1796973300", \
                        "0.0193034442, 0.0246246802, 0.0296938437, 0.0428576973, 0.0562319985, 0.0911038562, 0.1261214890, 0.2201705700, 0.3154553960, 0.5702531850, 0.8253616770, 1.5025287100, 2.1796965700", \
                        "0.0193475877, 0.0246446968, 0.0297100687, 0.0428600087, 0.0562460154, 0.0911095606, 0.1261271390, 0.2201775860, 0.3154574470, 0.5702542180, 0.8253624440, 1.5025289600, 2.1796967600");
                }
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.1332110930, 0.1408778240, 0.1473517500, 0.1613599260, 0.1728410190, 0.1974956400, 0.2179057990, 0.2643796850, 0.3066788810, 0.4137968250, 0.5193230170, 0.7983939790, 1.0762090500", \
                        "0.1354406080, 0.1431089800, 0.1495805870, 0.1635894530, 0.1750708790, 0.1997255750, 0.2201366570, 0.2666111310, 0.3089087480, 0.4160262450, 0.5215537590, 0.8006385190, 1.0784827200", \
                        "0.1377032460, 0.1453665130, 0.1518405230, 0.1658497410, 0.1773288160, 0.2019848660, 0.2223934990, 0.2688703600, 0.3111675710, 0.4182861870, 0.5238143840, 0.8029122060, 1.0807840800", \
                        "0.1429778490, 0.1506384080, 0.1571082230, 0.1711131990, 0.1825935140, 0.2072501640, 0.2276598170, 0.2741377020, 0.3164353480, 0.4235548840, 0.5290833800, 0.8082127020, 1.0861466700", \
                        "0.1482323710, 0.1558949840, 0.1623630200, 0.1763639000, 0.1878428990, 0.2125004100, 0.2329132300, 0.2793922760, 0.3216904340, 0.4288089860, 0.5343388920, 0.8134969880, 1.0914916200", \
                        "0.1588350820, 0.1664919790, 0.1729565650, 0.1869479100, 0.1984283860, 0.2230879980, 0.2435053120, 0.2899890920, 0.3322880260, 0.4394103610, 0.5449434090, 0.8241597750, 1.1022868600", \
                        "0.1672278710, 0.1748816110, 0.1813411760, 0.1953301670, 0.2068043730, 0.2314687790, 0.2518949210, 0.2983844370, 0.3406861780, 0.4478051140, 0.5533411060, 0.8326105100, 1.1108561900", \
                        "0.1819260660, 0.1895898680, 0.1960512870, 0.2100448680, 0.2215239700, 0.2462049930, 0.2666329630, 0.3131363420, 0.3554426400, 0.4625686730, 0.5681096780, 0.8474754150, 1.1259716200", \
                        "0.1926603580, 0.2003230520, 0.2067902180, 0.2207859430, 0.2322762460, 0.2569920180, 0.2774439030, 0.3239711030, 0.3662860530, 0.4734191130, 0.5789636840, 0.8583989800, 1.1370987500", \
                        "0.2096714810, 0.2173228980, 0.2237813330, 0.2377708790, 0.2492548700, 0.2739781110, 0.2944514630, 0.3410177800, 0.3833531850, 0.4905158410, 0.5960689660, 0.8756016020, 1.1546450400", \
                        "0.2204432090, 0.2280935260, 0.2345524850, 0.2485409130, 0.2600252030, 0.2847622840, 0.3052605910, 0.3518618580, 0.3942114220, 0.5013764980, 0.6069400800, 0.8865231620, 1.1657831100", \
                        "0.2329289390, 0.2406163230, 0.2471015410, 0.2611277090, 0.2726390590, 0.2974325060, 0.3179824400, 0.3646604420, 0.4070436400, 0.5142377710, 0.6198015460, 0.8994207180, 1.1789211100", \
                        "0.2357830750, 0.2435754420, 0.2501312340, 0.2642738440, 0.2758462470, 0.3007369730, 0.3213512450, 0.3681129410, 0.4105317700, 0.5177549810, 0.6233244810, 0.9029522370, 1.1825205500");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0271566806, 0.0318722815, 0.0359383737, 0.0452635173, 0.0534434137, 0.0725667126, 0.0903604165, 0.1369860320, 0.1848730280, 0.3173518480, 0.4536685270, 0.8206169210, 1.1891030900", \
                        "0.0271565296, 0.0318653757, 0.0359366243, 0.0452670271, 0.0534375342, 0.0725688948, 0.0903573920, 0.1369874100, 0.1848752630, 0.3173506650, 0.4536684860, 0.8206168670, 1.1891032000", \
                        "0.0271561043, 0.0318825036, 0.0359391098, 0.0452668970, 0.0534434540, 0.0725678904, 0.0903575231, 0.1369874290, 0.1848752220, 0.3173503950, 0.4536685050, 0.8206167680, 1.1891034700", \
                        "0.0271627142, 0.0318729588, 0.0359334037, 0.0452702653, 0.0534349739, 0.0725681577, 0.0903585872, 0.1369872220, 0.1848732310, 0.3173501600, 0.4536674440, 0.8206160510, 1.1891034600", \
                        "0.0271483100, 0.0318708350, 0.0359402700, 0.0452694864, 0.0534469409, 0.0725741395, 0.0903591170, 0.1369876190, 0.1848728920, 0.3173519090, 0.4536674020, 0.8206160510, 1.1891033600", \
                        "0.0271483771, 0.0318779648, 0.0359280085, 0.0452722599, 0.0534519888, 0.0725761690, 0.0903620049, 0.1369881020, 0.1848746680, 0.3173521180, 0.4536680920, 0.8206164530, 1.1891032400", \
                        "0.0271457144, 0.0318609518, 0.0359425212, 0.0452782524, 0.0534627693, 0.0725829093, 0.0903664876, 0.1369886860, 0.1848752050, 0.3173511750, 0.4536673880, 0.8206162580, 1.1891033100", \
                        "0.0272567189, 0.0319811523, 0.0360319074, 0.0453600943, 0.0535197730, 0.0726227675, 0.0903991011, 0.1370043230, 0.1848834900, 0.3173541340, 0.4536688570, 0.8206158420, 1.1891029600", \
                        "0.0272455446, 0.0319931897, 0.0360704287, 0.0454256089, 0.0536130312, 0.0727183753, 0.0904875417, 0.1370554040, 0.1849124830, 0.3173629490, 0.4536729740, 0.8206155650, 1.1891029800", \
                        "0.0272904941, 0.0320403920, 0.0361204645, 0.0454748710, 0.0536535462, 0.0727664550, 0.0905430609, 0.1371195350, 0.1849751970, 0.3174041890, 0.4536998360, 0.8206190520, 1.1891033300", \
                        "0.0273753762, 0.0321386957, 0.0362044383, 0.0455631316, 0.0537344942, 0.0728501635, 0.0906083500, 0.1371698440, 0.1850035780, 0.3174176930, 0.4537067130, 0.8206303110, 1.1891063700", \
                        "0.0277718710, 0.0325160093, 0.0365779180, 0.0458767938, 0.0540068123, 0.0730808547, 0.0908142150, 0.1373256240, 0.1851112560, 0.3174563340, 0.4537192310, 0.8206322480, 1.1891127600", \
                        "0.0285304082, 0.0332300805, 0.0372480133, 0.0464308571, 0.0544955595, 0.0734463198, 0.0911206870, 0.1375333110, 0.1852585270, 0.3175212770, 0.4537487100, 0.8206341980, 1.1891128300");
                }
            }
        }
    }
}
