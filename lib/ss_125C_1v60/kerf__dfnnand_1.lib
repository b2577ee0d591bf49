library ("kerf_sky130__ss_125C_1v60__kerf__dfnnand_1") {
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
    cell ("kerf__dfnnand_1") {
        area : 47.5456000000;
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
            capacitance : 0.0054601479;
            direction : input;
            fall_capacitance : 0.0054220993;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0054981965;
        }
        pin ("D") {
            capacitance : 0.0036523425;
            direction : input;
            fall_capacitance : 0.0036520619;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0036526230;
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("kerf_constraint_9_9") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.1046726360, 0.1183582320, 0.1351194720, 0.1722137550, 0.1923435550, 0.2088334380, 0.2354035210, 0.2565001050, 0.2889406980", \
                        "0.0899512963, 0.1037207580, 0.1208262940, 0.1592868960, 0.1788765710, 0.1951603000, 0.2215702930, 0.2425692260, 0.2747741550", \
                        "0.0871261925, 0.1007348050, 0.1173061550, 0.1528927390, 0.1704965490, 0.1850251530, 0.2089454120, 0.2284379300, 0.2588814620", \
                        "0.1144391020, 0.1240189880, 0.1363116210, 0.1637426740, 0.1774082210, 0.1882566790, 0.2057026190, 0.2188886890, 0.2393502410", \
                        "0.1341257550, 0.1414766120, 0.1518336580, 0.1763001540, 0.1886957350, 0.1979055120, 0.2133094070, 0.2250626400, 0.2408862480", \
                        "0.1501353380, 0.1558393520, 0.1646523430, 0.1873947350, 0.1991189650, 0.2072729630, 0.2215747020, 0.2327057370, 0.2469506720", \
                        "0.1751438000, 0.1781012390, 0.1853740000, 0.2054036770, 0.2165010760, 0.2237549370, 0.2360455230, 0.2469628680, 0.2608268000", \
                        "0.1932890000, 0.1949808000, 0.2006366390, 0.2191381760, 0.2300140180, 0.2371641420, 0.2478538000, 0.2584412550, 0.2726583850", \
                        "0.2188250000, 0.2173194070, 0.2211189690, 0.2377569000, 0.2488229000, 0.2562302000, 0.2660699570, 0.2756535000, 0.2909112000");
                }
                fall_constraint ("kerf_constraint_9_9") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.1594655210, 0.1771474760, 0.2002752030, 0.2601273980, 0.2984993270, 0.3312228380, 0.3863259390, 0.4324150770, 0.5085031270", \
                        "0.1454447470, 0.1631336860, 0.1862830980, 0.2464071040, 0.2849559730, 0.3178588640, 0.3731793350, 0.4194580950, 0.4956943330", \
                        "0.1413648280, 0.1590683950, 0.1822358290, 0.2422857060, 0.2805470940, 0.3132090790, 0.3680484820, 0.4139255990, 0.4894094360", \
                        "0.1623783060, 0.1799308150, 0.2029949050, 0.2607901570, 0.2975581950, 0.3287800640, 0.3811692170, 0.4252762960, 0.4978679480", \
                        "0.1797975100, 0.1973668260, 0.2201133600, 0.2768966750, 0.3128408720, 0.3433149010, 0.3947072000, 0.4377902340, 0.5090833390", \
                        "0.1945930800, 0.2119393970, 0.2345365550, 0.2903807850, 0.3255331000, 0.3556211080, 0.4062644870, 0.4486935000, 0.5190858760", \
                        "0.2175760000, 0.2347374780, 0.2569015160, 0.3115196200, 0.3460921000, 0.3754526000, 0.4249351330, 0.4664044920, 0.5354877860", \
                        "0.2343270000, 0.2519565000, 0.2735608490, 0.3273059000, 0.3614576000, 0.3903483000, 0.4393253000, 0.4803336000, 0.5480681000", \
                        "0.2574223150, 0.2745283000, 0.2961197000, 0.3485949000, 0.3819123000, 0.4103030000, 0.4585321100, 0.4988453000, 0.5656024000");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("kerf_constraint_9_9") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0852426191, -0.0989414291, -0.1158127580, -0.1533782080, -0.1733475320, -0.1891585200, -0.2133270910, -0.2316984440, -0.2578228710", \
                        "-0.0764490516, -0.0903039302, -0.1078556580, -0.1452045680, -0.1643374820, -0.1796093110, -0.2031420660, -0.2211586650, -0.2469003560", \
                        "-0.0813066418, -0.0946798197, -0.1109079910, -0.1444589940, -0.1614939420, -0.1753162340, -0.1966794080, -0.2132998660, -0.2375651080", \
                        "-0.1120320030, -0.1215453660, -0.1334908260, -0.1601897420, -0.1735357120, -0.1842569550, -0.2013945200, -0.2140492440, -0.2321691980", \
                        "-0.1323811380, -0.1395977220, -0.1495447310, -0.1738323000, -0.1860741450, -0.1952279240, -0.2105431860, -0.2222569150, -0.2372654710", \
                        "-0.1487704270, -0.1541405910, -0.1628265110, -0.1854652690, -0.1971980360, -0.2052724710, -0.2196441560, -0.2308157150, -0.2447864680", \
                        "-0.1738729980, -0.1769720000, -0.1838430000, -0.2040425060, -0.2152133650, -0.2224248350, -0.2349228240, -0.2456964000, -0.2592888930", \
                        "-0.1925071880, -0.1935671590, -0.1993729380, -0.2180772540, -0.2291043160, -0.2360183920, -0.2469185000, -0.2572055000, -0.2716655000", \
                        "-0.2175278000, -0.2161728000, -0.2201842120, -0.2370545100, -0.2479525000, -0.2554357000, -0.2650300000, -0.2748187000, -0.2902732000");
                }
                fall_constraint ("kerf_constraint_9_9") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.1405106110, -0.1581926830, -0.1813359210, -0.2413012400, -0.2797247160, -0.3125279690, -0.3676078180, -0.4136761440, -0.4896347640", \
                        "-0.1318971180, -0.1495658980, -0.1727307710, -0.2330565160, -0.2715263940, -0.3044177140, -0.3596350720, -0.4057761800, -0.4816459310", \
                        "-0.1345867230, -0.1522032950, -0.1754281060, -0.2352949580, -0.2733538530, -0.3058209330, -0.3603594960, -0.4058928980, -0.4807560940", \
                        "-0.1598019670, -0.1773737310, -0.2002486870, -0.2581019170, -0.2946664670, -0.3257287250, -0.3781651060, -0.4218955860, -0.4943375100", \
                        "-0.1779163530, -0.1954957800, -0.2181934490, -0.2747558660, -0.3106490910, -0.3411865220, -0.3922919380, -0.4353972650, -0.5065640890", \
                        "-0.1928662910, -0.2102785050, -0.2329434620, -0.2884738120, -0.3240119040, -0.3540327000, -0.4044860120, -0.4468270210, -0.5170905900", \
                        "-0.2159772660, -0.2333480470, -0.2554944000, -0.3101782140, -0.3448536780, -0.3743453580, -0.4236594250, -0.4651033520, -0.5341188290", \
                        "-0.2334391000, -0.2507041000, -0.2726795560, -0.3262228000, -0.3604073000, -0.3893994000, -0.4380725770, -0.4790427690, -0.5471242340", \
                        "-0.2565907000, -0.2736960000, -0.2953415600, -0.3475856000, -0.3812701000, -0.4097484000, -0.4568607000, -0.4975974730, -0.5644410000");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.1127195839;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.1879827550, 0.1935378560, 0.1990008210, 0.2131569200, 0.2269553880, 0.2626595830, 0.2976711310, 0.3893458590, 0.4803312390, 0.7207130200, 0.9605561150, 1.5963095800, 2.2318316000", \
                        "0.1908770330, 0.1964388870, 0.2019035250, 0.2160598940, 0.2298577020, 0.2655607880, 0.3005726560, 0.3922492090, 0.4832383890, 0.7236231080, 0.9634695990, 1.5992228100, 2.2347410000", \
                        "0.1938273460, 0.1993850090, 0.2048482580, 0.2190026780, 0.2328040270, 0.2685081680, 0.3035183480, 0.3951976280, 0.4861853800, 0.7265759180, 0.9664223090, 1.6021768900, 2.2376953000", \
                        "0.2007111840, 0.2062692450, 0.2117376610, 0.2258877080, 0.2396902020, 0.2753941000, 0.3104048960, 0.4020858250, 0.4930771260, 0.7334787710, 0.9733305400, 1.6090861400, 2.2446019200", \
                        "0.2076898420, 0.2132526810, 0.2187144760, 0.2328653130, 0.2466659450, 0.2823687600, 0.3173793080, 0.4090638990, 0.5000586720, 0.7404703380, 0.9803287530, 1.6160862800, 2.2515998800", \
                        "0.2239862700, 0.2295411630, 0.2350062360, 0.2491581830, 0.2629555430, 0.2986562450, 0.3336664620, 0.4253545370, 0.5163592610, 0.7567953860, 0.9966680880, 1.6324344600, 2.2679447400", \
                        "0.2404492730, 0.2460024200, 0.2514644780, 0.2656149550, 0.2794113620, 0.3151064000, 0.3501170850, 0.4418110120, 0.5328239790, 0.7732827260, 1.0131698900, 1.6489481900, 2.2844566100", \
                        "0.2781549660, 0.2837068850, 0.2891692300, 0.3033058410, 0.3170914760, 0.3527870060, 0.3878016160, 0.4795155330, 0.5705477870, 0.8110523700, 1.0509726700, 1.6867831800, 2.3222929800", \
                        "0.3131545470, 0.3187043430, 0.3241570190, 0.3382805170, 0.3520639450, 0.3877676040, 0.4228014680, 0.5145604050, 0.6056231540, 0.8461819010, 1.0861386600, 1.7219945100, 2.3575149400", \
                        "0.3807380780, 0.3862802630, 0.3917156850, 0.4058444110, 0.4196376290, 0.4553817370, 0.4904602450, 0.5823099260, 0.6734316000, 0.9140876970, 1.1541103900, 1.7900647300, 2.4256214600", \
                        "0.4366112490, 0.4421410130, 0.4475859010, 0.4617052510, 0.4755051340, 0.5112798230, 0.5463941300, 0.6383359120, 0.7295067740, 0.9702367860, 1.2103060900, 1.8463409500, 2.4819368700", \
                        "0.5407143640, 0.5462537310, 0.5516979180, 0.5658216700, 0.5796380530, 0.6154782120, 0.6506697050, 0.7427409630, 0.8339989500, 1.0748639900, 1.3150051800, 1.9511675400, 2.5868413500", \
                        "0.6245178830, 0.6300710770, 0.6355302280, 0.6496691050, 0.6635000820, 0.6993880060, 0.7346330770, 0.8268160890, 0.9181392460, 1.1590858200, 1.3992830700, 2.0355240500, 2.6712541700");
                }
                rise_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0623120627, 0.0690404918, 0.0758624862, 0.0944000265, 0.1135161630, 0.1617524340, 0.2048079930, 0.3110750020, 0.4127163180, 0.6741022770, 0.9294444500, 1.5932959600, 2.2468613600", \
                        "0.0623082025, 0.0690310133, 0.0758527789, 0.0943994234, 0.1135156550, 0.1617519520, 0.2048080110, 0.3110762670, 0.4127161740, 0.6741023160, 0.9294444400, 1.5932962300, 2.2468620100", \
                        "0.0623105986, 0.0690411921, 0.0758626331, 0.0943890497, 0.1135146550, 0.1617517610, 0.2048080710, 0.3110766530, 0.4127173690, 0.6741022700, 0.9294431720, 1.5932957200, 2.2468616200", \
                        "0.0623048807, 0.0690373438, 0.0758592513, 0.0944002859, 0.1135132960, 0.1617516550, 0.2048075040, 0.3110764300, 0.4127172890, 0.6741022440, 0.9294430220, 1.5932961800, 2.2468615400", \
                        "0.0623085292, 0.0690386266, 0.0758599496, 0.0943967004, 0.1135098190, 0.1617514160, 0.2048079020, 0.3110766860, 0.4127170050, 0.6741021700, 0.9294441300, 1.5932956600, 2.2468616700", \
                        "0.0623107376, 0.0690391556, 0.0758588703, 0.0943967437, 0.1135141100, 0.1617517920, 0.2048074530, 0.3110748860, 0.4127163310, 0.6741010630, 0.9294449400, 1.5932959500, 2.2468618000", \
                        "0.0623137812, 0.0690434613, 0.0758645878, 0.0944030631, 0.1135140890, 0.1617528130, 0.2048078730, 0.3110762160, 0.4127169580, 0.6741019690, 0.9294443120, 1.5932959900, 2.2468619100", \
                        "0.0623173729, 0.0690398936, 0.0758734155, 0.0944079740, 0.1135240210, 0.1617565280, 0.2048103780, 0.3110771470, 0.4127171150, 0.6741022410, 0.9294449990, 1.5932957800, 2.2468617100", \
                        "0.0623820477, 0.0690910447, 0.0759170357, 0.0944467408, 0.1135509680, 0.1617703340, 0.2048185200, 0.3110789810, 0.4127171860, 0.6741015700, 0.9294451950, 1.5932962600, 2.2468613100", \
                        "0.0626761138, 0.0693786842, 0.0761669536, 0.0946602344, 0.1137279510, 0.1618813850, 0.2048914500, 0.3111020680, 0.4127255120, 0.6741031260, 0.9294455250, 1.5932961000, 2.2468615800", \
                        "0.0629520753, 0.0696339473, 0.0764073813, 0.0948529188, 0.1138873720, 0.1619917670, 0.2049736400, 0.3111525510, 0.4127564840, 0.6741059890, 0.9294451920, 1.5932967600, 2.2468613600", \
                        "0.0636174894, 0.0702437925, 0.0769868063, 0.0953414000, 0.1143111920, 0.1622632720, 0.2051741480, 0.3112509570, 0.4128094870, 0.6741233690, 0.9294566820, 1.5932973900, 2.2468618000", \
                        "0.0642751881, 0.0708580361, 0.0775556369, 0.0958188289, 0.1147303480, 0.1625520520, 0.2053944730, 0.3113864570, 0.4128864940, 0.6741356360, 0.9294586110, 1.5933046700, 2.2468625600");
                }
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.2385046070, 0.2419559310, 0.2452978620, 0.2538112030, 0.2619584830, 0.2826676190, 0.3027488630, 0.3551536530, 0.4072591770, 0.5453285130, 0.6831765890, 1.0482897300, 1.4125233700", \
                        "0.2414216010, 0.2448737150, 0.2482189330, 0.2567262850, 0.2648758420, 0.2855888630, 0.3056704280, 0.3580677780, 0.4101673760, 0.5482232120, 0.6860667440, 1.0511848300, 1.4154358100", \
                        "0.2443817330, 0.2478322450, 0.2511768570, 0.2596875390, 0.2678382680, 0.2885527690, 0.3086317500, 0.3610241780, 0.4131159210, 0.5511589030, 0.6889987640, 1.0541240800, 1.4183870100", \
                        "0.2512997580, 0.2547511660, 0.2580958790, 0.2666089010, 0.2747617250, 0.2954797580, 0.3155599070, 0.3679396890, 0.4200146560, 0.5580289660, 0.6958597910, 1.0609973200, 1.4252926400", \
                        "0.2583070470, 0.2617580560, 0.2651034890, 0.2736171250, 0.2817727350, 0.3024937670, 0.3225758510, 0.3749468640, 0.4270063630, 0.5649919600, 0.7028136080, 1.0679608700, 1.4322870800", \
                        "0.2746645940, 0.2781175910, 0.2814628760, 0.2899808910, 0.2981377400, 0.3188669230, 0.3389518310, 0.3913100290, 0.4433387610, 0.5812641530, 0.7190616290, 1.0842255400, 1.4486163200", \
                        "0.2911799350, 0.2946330340, 0.2979799450, 0.3064991150, 0.3146583910, 0.3353935810, 0.3554844040, 0.4078353890, 0.4598412930, 0.5977107730, 0.7354834340, 1.1006579900, 1.4651056200", \
                        "0.3289909350, 0.3324457020, 0.3357947460, 0.3443161250, 0.3524772510, 0.3732237530, 0.3933225410, 0.4456724240, 0.4976448520, 0.6354103530, 0.7731248560, 1.1382992600, 1.5028571800", \
                        "0.3640897660, 0.3675436280, 0.3708928210, 0.3794154640, 0.3875799470, 0.4083324560, 0.4284374180, 0.4807946240, 0.5327526640, 0.6704443000, 0.8081066040, 1.1732623700, 1.5379043100", \
                        "0.4318416450, 0.4352956810, 0.4386448160, 0.4471721220, 0.4553392830, 0.4761024390, 0.4962177290, 0.5485935890, 0.6005466460, 0.7381470560, 0.8757149930, 1.2407967600, 1.6055612400", \
                        "0.4878493100, 0.4913032710, 0.4946525490, 0.5031804110, 0.5113507530, 0.5321183030, 0.5522388610, 0.6046235820, 0.6565825600, 0.7941460920, 0.9316527240, 1.2966493600, 1.6614679300", \
                        "0.5921898420, 0.5956433060, 0.5989938930, 0.6075231610, 0.6156958210, 0.6364720430, 0.6566002180, 0.7090025590, 0.7609728860, 0.8985225500, 1.0359586400, 1.4007903000, 1.7656105800", \
                        "0.6761855950, 0.6796388150, 0.6829893970, 0.6915193360, 0.6996961500, 0.7204788010, 0.7406110090, 0.7930188770, 0.8449945010, 0.9825516630, 1.1199699500, 1.4846960100, 1.8494626800");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0363446143, 0.0400671326, 0.0437801886, 0.0535306871, 0.0632228230, 0.0888510134, 0.1145417100, 0.1831646820, 0.2521601840, 0.4358419180, 0.6196560660, 1.1075285400, 1.5953564700", \
                        "0.0363454495, 0.0400615661, 0.0437811359, 0.0535423702, 0.0632195768, 0.0888431454, 0.1145377400, 0.1831642840, 0.2521604870, 0.4358419610, 0.6196571370, 1.1075286800, 1.5953570500", \
                        "0.0363448595, 0.0400671461, 0.0437758243, 0.0535309143, 0.0632212453, 0.0888480634, 0.1145388890, 0.1831644010, 0.2521605510, 0.4358408230, 0.6196565800, 1.1075281900, 1.5953569400", \
                        "0.0363419225, 0.0400796837, 0.0437822897, 0.0535371826, 0.0632187131, 0.0888476969, 0.1145392040, 0.1831638350, 0.2521600930, 0.4358420010, 0.6196572630, 1.1075288000, 1.5953568300", \
                        "0.0363386308, 0.0400636211, 0.0437710968, 0.0535380286, 0.0632135211, 0.0888426624, 0.1145331740, 0.1831637940, 0.2521606300, 0.4358404430, 0.6196569280, 1.1075282000, 1.5953568100", \
                        "0.0363387298, 0.0400716148, 0.0437708086, 0.0535244821, 0.0632135050, 0.0888432489, 0.1145358900, 0.1831630180, 0.2521603540, 0.4358417510, 0.6196566410, 1.1075288600, 1.5953569500", \
                        "0.0363346986, 0.0400756650, 0.0437705550, 0.0535335171, 0.0632085458, 0.0888369123, 0.1145331910, 0.1831622900, 0.2521594290, 0.4358414210, 0.6196569530, 1.1075286900, 1.5953569200", \
                        "0.0363311363, 0.0400710569, 0.0437778662, 0.0535178214, 0.0632050338, 0.0888366781, 0.1145301280, 0.1831605750, 0.2521596190, 0.4358410190, 0.6196566430, 1.1075285900, 1.5953571500", \
                        "0.0363281382, 0.0400514115, 0.0437739445, 0.0535277199, 0.0631996699, 0.0888347198, 0.1145281800, 0.1831575740, 0.2521576680, 0.4358422880, 0.6196572460, 1.1075288100, 1.5953571800", \
                        "0.0363321168, 0.0400691138, 0.0437679686, 0.0535224355, 0.0632085820, 0.0888303670, 0.1145218010, 0.1831581960, 0.2521581540, 0.4358423530, 0.6196575010, 1.1075287000, 1.5953570200", \
                        "0.0363205579, 0.0400684555, 0.0437627660, 0.0535207065, 0.0632075775, 0.0888293130, 0.1145131450, 0.1831502890, 0.2521535780, 0.4358402870, 0.6196571480, 1.1075283700, 1.5953569500", \
                        "0.0363445347, 0.0400811255, 0.0437768185, 0.0535302437, 0.0631958150, 0.0888234777, 0.1145133700, 0.1831414810, 0.2521474870, 0.4358364470, 0.6196540100, 1.1075263300, 1.5953569700", \
                        "0.0363588406, 0.0400930214, 0.0437932482, 0.0535389733, 0.0632028197, 0.0888189804, 0.1144980930, 0.1831283790, 0.2521366760, 0.4358332020, 0.6196528160, 1.1075265900, 1.5953550400");
                }
            }
        }
    }
}
