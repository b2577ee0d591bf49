library ("kerf_sky130__tt_025C_1v80__kerf__dfnnand_1") {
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
    cell ("kerf__dfnnand_1") {
        area : 65.0624000000;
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
            capacitance : 0.0036982485;
            direction : input;
            fall_capacitance : 0.0036770382;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037194589;
        }
        pin ("D") {
            capacitance : 0.0037163031;
            direction : input;
            fall_capacitance : 0.0037157877;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037168185;
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0421043473, -0.0295807991, -0.0166934696, -0.0052147794, 0.0013667100, 0.0087492137, 0.0130184193, 0.0160414223, 0.0147504233, 0.0046944633", \
                        "-0.0578653874, -0.0452972199, -0.0324223997, -0.0209893957, -0.0144040322, -0.0070152009, -0.0027730704, 0.0002283640, -0.0010441868, -0.0111618220", \
                        "-0.0805464454, -0.0680131848, -0.0551348261, -0.0437602572, -0.0371399742, -0.0297620271, -0.0255309285, -0.0225623657, -0.0238685498, -0.0340417536", \
                        "-0.1142034900, -0.1016971590, -0.0889003233, -0.0775071348, -0.0709417431, -0.0635975034, -0.0593991289, -0.0564923513, -0.0578490364, -0.0681057165", \
                        "-0.1440772310, -0.1315852850, -0.1188718720, -0.1075995730, -0.1010316060, -0.0937586507, -0.0896093232, -0.0867840415, -0.0881991378, -0.0985497261", \
                        "-0.1865342340, -0.1741266120, -0.1614857490, -0.1503361370, -0.1439115850, -0.1367064890, -0.1326465900, -0.1299307620, -0.1314394760, -0.1419430360", \
                        "-0.2233876200, -0.2110714740, -0.1985710240, -0.1875075570, -0.1811782090, -0.1740949800, -0.1700707720, -0.1674460150, -0.1690499960, -0.1796853370", \
                        "-0.2869628850, -0.2749604350, -0.2625422180, -0.2518215640, -0.2455034800, -0.2385757910, -0.2347007690, -0.2323703650, -0.2340609770, -0.2449440760", \
                        "-0.3425037430, -0.3306143980, -0.3184495440, -0.3077929260, -0.3016614300, -0.2948205870, -0.2911286080, -0.2888247650, -0.2907913730, -0.3018097510", \
                        "-0.4400047820, -0.4285961000, -0.4167943870, -0.4063959250, -0.4004057370, -0.3938413310, -0.3901568050, -0.3882525200, -0.3903280150, -0.4017358290");
                }
                fall_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0017323690, 0.0157096834, 0.0379752578, 0.0664210343, 0.0901358119, 0.1238570710, 0.1531076360, 0.2033798380, 0.2469025780, 0.3230139210", \
                        "-0.0175445607, -0.0000447859, 0.0222390556, 0.0506562640, 0.0743532592, 0.1080963100, 0.1373295140, 0.1875943070, 0.2311453860, 0.3072220910", \
                        "-0.0402848348, -0.0227888096, -0.0005019317, 0.0279167381, 0.0516108673, 0.0853520335, 0.1145840050, 0.1648466300, 0.2083935530, 0.2844643340", \
                        "-0.0740642176, -0.0565931130, -0.0342885981, -0.0058685902, 0.0178212829, 0.0515568167, 0.0807822394, 0.1309932290, 0.1745700320, 0.2506208920", \
                        "-0.1040830210, -0.0866373719, -0.0643225535, -0.0359056432, -0.0122228344, 0.0215016133, 0.0507164061, 0.1009466890, 0.1444610890, 0.2204714980", \
                        "-0.1468691370, -0.1293834240, -0.1070724350, -0.0786637616, -0.0550107558, -0.0212974205, 0.0078951969, 0.0580373214, 0.1015809010, 0.1775527570", \
                        "-0.1839901110, -0.1665163720, -0.1442080070, -0.1158848780, -0.0922307042, -0.0585630165, -0.0293417621, 0.0208330443, 0.0642591279, 0.1401824040", \
                        "-0.2481213580, -0.2307493680, -0.2083865120, -0.1800360230, -0.1564892690, -0.1228840000, -0.0937442518, -0.0436128167, -0.0001834989, 0.0756367465", \
                        "-0.3040891510, -0.2865936860, -0.2643899910, -0.2360464130, -0.2125523310, -0.1788776410, -0.1498091960, -0.0998581440, -0.0563728905, 0.0193963264", \
                        "-0.4023721600, -0.3849966650, -0.3627012760, -0.3345246540, -0.3110204050, -0.2776602940, -0.2486218460, -0.1986359650, -0.1553075620, -0.0795282807");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0499369926, 0.0372301510, 0.0243238234, 0.0138694591, 0.0072658350, 0.0000149822, -0.0040184966, -0.0065749993, -0.0045785326, 0.0071914280", \
                        "0.0654073457, 0.0527099528, 0.0398710610, 0.0294016635, 0.0227816441, 0.0155301467, 0.0114485793, 0.0088938706, 0.0108479948, 0.0225873823", \
                        "0.0877336556, 0.0750881887, 0.0622235595, 0.0517419051, 0.0451245725, 0.0378735100, 0.0337918127, 0.0312177625, 0.0331460072, 0.0448224819", \
                        "0.1208292700, 0.1082713240, 0.0954430655, 0.0849724655, 0.0783823324, 0.0711607886, 0.0670985582, 0.0645300367, 0.0664382275, 0.0781159331", \
                        "0.1503100790, 0.1377898450, 0.1249782310, 0.1144840580, 0.1080090880, 0.1008722430, 0.0968632562, 0.0943734906, 0.0964236020, 0.1081196140", \
                        "0.1923319880, 0.1799436610, 0.1673304040, 0.1569407830, 0.1504845410, 0.1434147880, 0.1394839700, 0.1371558510, 0.1392790100, 0.1509707540", \
                        "0.2288774290, 0.2166347380, 0.2042203070, 0.1938878350, 0.1874635740, 0.1805453220, 0.1766844990, 0.1744798170, 0.1765937340, 0.1883007350", \
                        "0.2921251920, 0.2801722840, 0.2679567410, 0.2578409200, 0.2515492600, 0.2448133550, 0.2410545030, 0.2389772410, 0.2411934710, 0.2529543890", \
                        "0.3474238030, 0.3356476260, 0.3236656300, 0.3137014590, 0.3074962450, 0.3009163450, 0.2972663370, 0.2953292040, 0.2975777070, 0.3094021060", \
                        "0.4449360000, 0.4333497910, 0.4218546000, 0.4119722420, 0.4060609600, 0.3996565300, 0.3960956310, 0.3943659590, 0.3967882670, 0.4087333570");
                }
                fall_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0098186161, -0.0077093681, -0.0300146507, -0.0584704083, -0.0820319525, -0.1157661210, -0.1448811230, -0.1949392790, -0.2382299900, -0.3140615210", \
                        "0.0252675225, 0.0077592770, -0.0145032473, -0.0429384006, -0.0665657192, -0.1002461010, -0.1293845450, -0.1794263120, -0.2227605440, -0.2985583200", \
                        "0.0476284195, 0.0301536323, 0.0078403864, -0.0205870900, -0.0442098642, -0.0779519277, -0.1070268580, -0.1570750060, -0.2004118880, -0.2762166640", \
                        "0.0809176600, 0.0634772952, 0.0411576692, 0.0127414457, -0.0109154221, -0.0445436687, -0.0736782144, -0.1237168750, -0.1670534990, -0.2429212660", \
                        "0.1106169290, 0.0931811371, 0.0708604014, 0.0424638634, 0.0188636205, -0.0148255919, -0.0438948638, -0.0939126400, -0.1372884900, -0.2130580700", \
                        "0.1529510510, 0.1355558190, 0.1132431920, 0.0848742436, 0.0612444676, 0.0276653719, -0.0013945522, -0.0514011676, -0.0947067390, -0.1704086820", \
                        "0.1897985030, 0.1724227080, 0.1501226180, 0.1217811570, 0.0981539019, 0.0646586634, 0.0356006999, -0.0143853231, -0.0576746509, -0.1333176360", \
                        "0.2536597030, 0.2362035650, 0.2139004820, 0.1856125570, 0.1621178110, 0.1286423450, 0.0996186712, 0.0497041693, 0.0065437430, -0.0691182592", \
                        "0.3093194700, 0.2919042400, 0.2695968190, 0.2413817300, 0.2179303410, 0.1845709880, 0.1555204890, 0.1057823690, 0.0625432219, -0.0130959315", \
                        "0.4075535350, 0.3901450570, 0.3678814370, 0.3396862090, 0.3164036410, 0.2830371440, 0.2540721430, 0.2043729710, 0.1611601380, 0.0856868492");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.1606785402;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.2325421760, 0.2366830600, 0.2407541840, 0.2513722730, 0.2617591800, 0.2886734760, 0.3150323510, 0.3838189620, 0.4519248630, 0.6316961180, 0.8109432930, 1.2866379400, 1.7610966500", \
                        "0.2347219160, 0.2388520770, 0.2429273050, 0.2535360900, 0.2639294070, 0.2908480840, 0.3172062890, 0.3859942230, 0.4540991250, 0.6338704180, 0.8131210180, 1.2888195600, 1.7632794800", \
                        "0.2371420980, 0.2412767480, 0.2453436330, 0.2559579520, 0.2663534290, 0.2932690880, 0.3196277050, 0.3884149310, 0.4565191300, 0.6362931040, 0.8155463920, 1.2912477900, 1.7657069100", \
                        "0.2432469140, 0.2473880680, 0.2514655060, 0.2620762860, 0.2724591270, 0.2993796100, 0.3257392400, 0.3945274490, 0.4626324940, 0.6424084260, 0.8216665080, 1.2973749700, 1.7718359100", \
                        "0.2497453360, 0.2538813920, 0.2579619120, 0.2685725290, 0.2789560990, 0.3058765440, 0.3322363420, 0.4010246630, 0.4691302250, 0.6489088310, 0.8281709680, 1.3038865100, 1.7783507300", \
                        "0.2653338480, 0.2694723580, 0.2735416840, 0.2841578110, 0.2945502060, 0.3214657390, 0.3478268500, 0.4166161750, 0.4847214780, 0.6645047840, 0.8437762630, 1.3195111900, 1.7939788900", \
                        "0.2812036960, 0.2853408570, 0.2894188400, 0.3000312140, 0.3104205140, 0.3373373170, 0.3636974840, 0.4324865440, 0.5005940440, 0.6803793940, 0.8596579140, 1.3354099600, 1.8098855400", \
                        "0.3156401020, 0.3197800170, 0.3238467130, 0.3344710250, 0.3448610090, 0.3717773620, 0.3981377570, 0.4669272620, 0.5350349270, 0.7148252120, 0.8941149900, 1.3698992700, 1.8443927000", \
                        "0.3452731210, 0.3494067600, 0.3534857300, 0.3640978510, 0.3744913760, 0.4014070690, 0.4277676670, 0.4965587760, 0.5646656580, 0.7444568680, 0.9237528220, 1.3995626200, 1.8740696100", \
                        "0.4028758340, 0.4070124930, 0.4110920120, 0.4216978270, 0.4320877590, 0.4590113720, 0.4853713310, 0.5541608220, 0.6222674940, 0.8020604910, 0.9813619410, 1.4572040000, 1.9317434800", \
                        "0.4518316290, 0.4559770940, 0.4600521100, 0.4706643340, 0.4810578770, 0.5079736560, 0.5343346700, 0.6031225940, 0.6712305130, 0.8510231780, 1.0303257900, 1.5061825200, 1.9807446300", \
                        "0.5473509180, 0.5514971270, 0.5555680770, 0.5661830750, 0.5765763410, 0.6034921280, 0.6298516810, 0.6986408140, 0.7667473280, 0.9465407730, 1.1258440400, 1.6017124700, 2.0762979600", \
                        "0.6299850940, 0.6341229400, 0.6381989880, 0.6488065270, 0.6592009490, 0.6861149000, 0.7124748070, 0.7812636460, 0.8493710280, 1.0291636900, 1.2084674500, 1.6843386100, 2.1589344500");
                }
                rise_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0461242328, 0.0514920317, 0.0570545570, 0.0720425940, 0.0854738389, 0.1172605460, 0.1469015500, 0.2219471680, 0.2947239920, 0.4830841490, 0.6676642360, 1.1488752400, 1.6236991000", \
                        "0.0461258525, 0.0514898844, 0.0570542463, 0.0720441979, 0.0854732821, 0.1172600800, 0.1469028050, 0.2219460790, 0.2947234850, 0.4830831950, 0.6676646960, 1.1488746300, 1.6237010300", \
                        "0.0461258080, 0.0514908894, 0.0570364239, 0.0720432179, 0.0854714252, 0.1172599340, 0.1469029630, 0.2219458590, 0.2947225470, 0.4830835010, 0.6676655620, 1.1488742900, 1.6237009100", \
                        "0.0461239964, 0.0514910665, 0.0570454325, 0.0720414703, 0.0854718614, 0.1172606360, 0.1468997460, 0.2219473650, 0.2947230760, 0.4830833740, 0.6676654450, 1.1488756400, 1.6236994600", \
                        "0.0461253111, 0.0514961172, 0.0570533161, 0.0720470565, 0.0854716460, 0.1172599390, 0.1469036990, 0.2219465200, 0.2947223940, 0.4830829530, 0.6676656960, 1.1488747500, 1.6236988500", \
                        "0.0461216947, 0.0514893752, 0.0570534863, 0.0720465683, 0.0854708527, 0.1172601090, 0.1468997830, 0.2219448690, 0.2947205170, 0.4830831900, 0.6676642650, 1.1488747500, 1.6236988600", \
                        "0.0461246855, 0.0514954058, 0.0570426355, 0.0720478672, 0.0854714859, 0.1172601690, 0.1469008350, 0.2219466780, 0.2947239900, 0.4830835540, 0.6676647480, 1.1488747900, 1.6236984000", \
                        "0.0461226354, 0.0514945303, 0.0570447395, 0.0720463269, 0.0854731221, 0.1172597790, 0.1469004290, 0.2219472860, 0.2947216780, 0.4830838930, 0.6676655990, 1.1488727600, 1.6237007000", \
                        "0.0461220716, 0.0514926096, 0.0570509161, 0.0720457772, 0.0854702098, 0.1172601960, 0.1469003910, 0.2219470620, 0.2947243120, 0.4830828560, 0.6676649810, 1.1488755500, 1.6236989800", \
                        "0.0461185155, 0.0514850557, 0.0570457456, 0.0720434637, 0.0854720781, 0.1172599200, 0.1469039800, 0.2219456070, 0.2947210620, 0.4830832720, 0.6676657810, 1.1488749300, 1.6236986900", \
                        "0.0461141243, 0.0514831018, 0.0570467686, 0.0720433677, 0.0854681491, 0.1172598260, 0.1469006710, 0.2219457720, 0.2947246630, 0.4830844740, 0.6676643190, 1.1488756200, 1.6236990300", \
                        "0.0461095527, 0.0514784627, 0.0570304641, 0.0720400526, 0.0854689461, 0.1172587260, 0.1469033990, 0.2219476470, 0.2947253870, 0.4830843190, 0.6676647030, 1.1488757700, 1.6236991700", \
                        "0.0461066957, 0.0514791283, 0.0570386119, 0.0720375651, 0.0854647800, 0.1172584550, 0.1469027340, 0.2219470910, 0.2947255260, 0.4830832390, 0.6676651790, 1.1488759300, 1.6236990300");
                }
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.2624340130, 0.2645469030, 0.2665857380, 0.2717528330, 0.2766735920, 0.2891003110, 0.3010597120, 0.3320182210, 0.3626512270, 0.4437318070, 0.5246998530, 0.7393045160, 0.9536778200", \
                        "0.2646123390, 0.2667250890, 0.2687650810, 0.2739318310, 0.2788533440, 0.2912789390, 0.3032402840, 0.3341957750, 0.3648267540, 0.4458998480, 0.5268650450, 0.7414691940, 0.9558447880", \
                        "0.2670382680, 0.2691504970, 0.2711917820, 0.2763575030, 0.2812791740, 0.2937060220, 0.3056667300, 0.3366213700, 0.3672485780, 0.4483153240, 0.5292768860, 0.7438822400, 0.9582566650", \
                        "0.2731598240, 0.2752715910, 0.2773123940, 0.2824796340, 0.2874029210, 0.2998295800, 0.3117916890, 0.3427437840, 0.3733642170, 0.4544143610, 0.5353682910, 0.7499697210, 0.9643489220", \
                        "0.2796688490, 0.2817802210, 0.2838204780, 0.2889878820, 0.2939101200, 0.3063391620, 0.3183020360, 0.3492510330, 0.3798656380, 0.4608999620, 0.5418469060, 0.7564450440, 0.9708270760", \
                        "0.2952787930, 0.2973914720, 0.2994325550, 0.3045997840, 0.3095255590, 0.3219546100, 0.3339186030, 0.3648658970, 0.3954684320, 0.4764698740, 0.5573994860, 0.7719875410, 0.9863740200", \
                        "0.3111676600, 0.3132800800, 0.3153217170, 0.3204903490, 0.3254141690, 0.3378464310, 0.3498096400, 0.3807584190, 0.4113531490, 0.4923253630, 0.5732363420, 0.7878134460, 1.0022020600", \
                        "0.3456461970, 0.3477584860, 0.3498010480, 0.3549686100, 0.3598950300, 0.3723283020, 0.3842947630, 0.4152439620, 0.4458290240, 0.5267526550, 0.6076262890, 0.8221684840, 1.0365593800", \
                        "0.3753054810, 0.3774191830, 0.3794602530, 0.3846311770, 0.3895566800, 0.4019917460, 0.4139600090, 0.4449103550, 0.4754932480, 0.5563861880, 0.6372280520, 0.8517345320, 1.0661225800", \
                        "0.4329611050, 0.4350752300, 0.4371144250, 0.4422869270, 0.4472126640, 0.4596508810, 0.4716190810, 0.5025753850, 0.5331585350, 0.6140170870, 0.6948094800, 0.9092380480, 1.1236051800", \
                        "0.4819600330, 0.4840738360, 0.4861170480, 0.4912875290, 0.4962143110, 0.5086537140, 0.5206225690, 0.5515807570, 0.5821643500, 0.6630135440, 0.7437770540, 0.9581405610, 1.1724805400", \
                        "0.5775399010, 0.5796540130, 0.5816959580, 0.5868686430, 0.5917956270, 0.6042332690, 0.6162053570, 0.6471658380, 0.6777527480, 0.7585991970, 0.8393375550, 1.0536036100, 1.2678810900", \
                        "0.6602070590, 0.6623221620, 0.6643627840, 0.6695363740, 0.6744645610, 0.6869030910, 0.6988760340, 0.7298367850, 0.7604249430, 0.8412728600, 0.9220066070, 1.1362236300, 1.3504506600");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0219952044, 0.0241990527, 0.0263602085, 0.0320752746, 0.0377583694, 0.0526698033, 0.0675778790, 0.1073988950, 0.1475022990, 0.2544875870, 0.3616553900, 0.6461490870, 0.9306162810", \
                        "0.0219697951, 0.0242021672, 0.0263777247, 0.0320787479, 0.0377587190, 0.0526629340, 0.0675711497, 0.1073930370, 0.1475056420, 0.2544875830, 0.3616553960, 0.6461490580, 0.9306163600", \
                        "0.0219977056, 0.0241812385, 0.0263581436, 0.0320718841, 0.0377471792, 0.0526697941, 0.0675691025, 0.1073985350, 0.1475023060, 0.2544876240, 0.3616538430, 0.6461490570, 0.9306163180", \
                        "0.0219948540, 0.0241617021, 0.0263614732, 0.0320851630, 0.0377475400, 0.0526628222, 0.0675702953, 0.1073973020, 0.1475022350, 0.2544877240, 0.3616554130, 0.6461491170, 0.9306163210", \
                        "0.0219865345, 0.0241960590, 0.0263511132, 0.0320711029, 0.0377568965, 0.0526551780, 0.0675684780, 0.1073972810, 0.1475025020, 0.2544877600, 0.3616553740, 0.6461491570, 0.9306163150", \
                        "0.0219946609, 0.0241985039, 0.0263666861, 0.0320891067, 0.0377446554, 0.0526579199, 0.0675758431, 0.1073983670, 0.1475012950, 0.2544879100, 0.3616551010, 0.6461491700, 0.9306162920", \
                        "0.0219701818, 0.0241891426, 0.0263527454, 0.0320840028, 0.0377452200, 0.0526571009, 0.0675727850, 0.1073935490, 0.1475022020, 0.2544880250, 0.3616554830, 0.6461491460, 0.9306162700", \
                        "0.0219949714, 0.0241839064, 0.0263512369, 0.0320922325, 0.0377440501, 0.0526522733, 0.0675626459, 0.1073977470, 0.1475020820, 0.2544882530, 0.3616555280, 0.6461488410, 0.9306162130", \
                        "0.0219662967, 0.0241937442, 0.0263508624, 0.0320636936, 0.0377416711, 0.0526622659, 0.0675711308, 0.1073934330, 0.1475030590, 0.2544883260, 0.3616555360, 0.6461489000, 0.9306161080", \
                        "0.0219808095, 0.0241931138, 0.0263657807, 0.0320922181, 0.0377510691, 0.0526609283, 0.0675696658, 0.1073960210, 0.1475045700, 0.2544880540, 0.3616544360, 0.6461483130, 0.9306160450", \
                        "0.0219816211, 0.0241662226, 0.0263542257, 0.0320870470, 0.0377389152, 0.0526562281, 0.0675710799, 0.1073949990, 0.1475045100, 0.2544883570, 0.3616551900, 0.6461491050, 0.9306161940", \
                        "0.0219595900, 0.0241779849, 0.0263513568, 0.0320653783, 0.0377310018, 0.0526541679, 0.0675641736, 0.1073931850, 0.1475006650, 0.2544855760, 0.3616540740, 0.6461484160, 0.9306162530", \
                        "0.0219750461, 0.0241866531, 0.0263605814, 0.0320634048, 0.0377407862, 0.0526527718, 0.0675640324, 0.1073884340, 0.1475037630, 0.2544874700, 0.3616556070, 0.6461491700, 0.9306162630");
                }
            }
        }
    }
}
