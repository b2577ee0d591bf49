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
                rise_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.1062526550, 0.1199149790, 0.1366823320, 0.1568230630, 0.1737389530, 0.1938611510, 0.2101503710, 0.2366909900, 0.2583528830, 0.2918019090", \
                        "0.0912845469, 0.1050334450, 0.1221028900, 0.1441747190, 0.1606015850, 0.1801494940, 0.1962129450, 0.2223865700, 0.2439175550, 0.2771124500", \
                        "0.0878392496, 0.1015180590, 0.1181147160, 0.1390011030, 0.1539234240, 0.1715877360, 0.1860702170, 0.2097272110, 0.2291572040, 0.2603881870", \
                        "0.1007119820, 0.1122051800, 0.1262481780, 0.1439170720, 0.1570395720, 0.1723204430, 0.1846802290, 0.2041748100, 0.2197758070, 0.2447331790", \
                        "0.1147523260, 0.1245864370, 0.1368955340, 0.1525175090, 0.1643112400, 0.1782271270, 0.1890713780, 0.2064901250, 0.2196095260, 0.2399814190", \
                        "0.1346430960, 0.1419175830, 0.1522545130, 0.1662298070, 0.1769741150, 0.1894033320, 0.1986636300, 0.2141727390, 0.2259787220, 0.2415849970", \
                        "0.1507658360, 0.1563273120, 0.1652193010, 0.1778803880, 0.1879767650, 0.1999042970, 0.2081682710, 0.2225650530, 0.2336831150, 0.2480187630", \
                        "0.1755316000, 0.1786305450, 0.1857743140, 0.1966905110, 0.2059856590, 0.2172376620, 0.2246124940, 0.2369822000, 0.2478975510, 0.2618211890", \
                        "0.1937702950, 0.1955417000, 0.2009200110, 0.2109217180, 0.2197270170, 0.2309532300, 0.2378979000, 0.2489109410, 0.2593774530, 0.2738742000", \
                        "0.2187910000, 0.2180615000, 0.2216591000, 0.2300158550, 0.2386806880, 0.2498536420, 0.2571394000, 0.2666352550, 0.2767125000, 0.2920230730");
                }
                fall_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.1605541390, 0.1782662520, 0.2014066160, 0.2338316330, 0.2612856150, 0.2996598390, 0.3324244990, 0.3875759940, 0.4338191740, 0.5101112600", \
                        "0.1462246640, 0.1638870100, 0.1870355600, 0.2195771450, 0.2472733120, 0.2858967670, 0.3188701930, 0.3743170520, 0.4207106180, 0.4971428700", \
                        "0.1418372010, 0.1595283270, 0.1826966080, 0.2152477780, 0.2428198490, 0.2811484330, 0.3138657360, 0.3688101900, 0.4147896940, 0.4904226020", \
                        "0.1508121310, 0.1684511650, 0.1915197550, 0.2235065900, 0.2504066490, 0.2877950330, 0.3196759760, 0.3733487230, 0.4181904940, 0.4922989720", \
                        "0.1625824570, 0.1801618410, 0.2030706520, 0.2346879930, 0.2609987370, 0.2977733200, 0.3290147960, 0.3816685410, 0.4256439010, 0.4984668170", \
                        "0.1799988000, 0.1975321430, 0.2202538100, 0.2511824730, 0.2769417810, 0.3130711140, 0.3435264830, 0.3950226350, 0.4381035680, 0.5096282050", \
                        "0.1947977180, 0.2120190730, 0.2346830120, 0.2650545710, 0.2904113240, 0.3258444000, 0.3559217840, 0.4065402000, 0.4491240000, 0.5195219200", \
                        "0.2174262000, 0.2348947060, 0.2570523370, 0.2869036000, 0.3116176040, 0.3464742020, 0.3757823560, 0.4251931380, 0.4669707110, 0.5361876450", \
                        "0.2350874000, 0.2518555010, 0.2737945260, 0.3029634800, 0.3275299040, 0.3617996000, 0.3906124950, 0.4394271790, 0.4805334680, 0.5488490630", \
                        "0.2578382000, 0.2751436000, 0.2963725000, 0.3247462420, 0.3487194000, 0.3823156760, 0.4106999160, 0.4586828470, 0.4990524960, 0.5658820000");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0832957348, -0.0970046033, -0.1138896300, -0.1355895340, -0.1513961530, -0.1714090350, -0.1873285220, -0.2119515850, -0.2306969470, -0.2570796740", \
                        "-0.0751642725, -0.0890176813, -0.1065921170, -0.1285834550, -0.1436547740, -0.1627645000, -0.1781374520, -0.2020948520, -0.2203791000, -0.2462799490", \
                        "-0.0807507460, -0.0940536188, -0.1101109060, -0.1296303780, -0.1433410550, -0.1602959190, -0.1740265190, -0.1957255120, -0.2125689210, -0.2370454950", \
                        "-0.0969520517, -0.1081670840, -0.1216197900, -0.1382703690, -0.1504836880, -0.1650586380, -0.1770042890, -0.1957062840, -0.2100253920, -0.2313466400", \
                        "-0.1118193080, -0.1212022090, -0.1330525010, -0.1481723720, -0.1593950080, -0.1726596270, -0.1832693860, -0.2001995190, -0.2129758920, -0.2314392770", \
                        "-0.1320723060, -0.1392230750, -0.1492255710, -0.1627693110, -0.1732409550, -0.1852983960, -0.1943411290, -0.2094872800, -0.2211393750, -0.2362767340", \
                        "-0.1482155620, -0.1537722210, -0.1624901520, -0.1748639450, -0.1848618160, -0.1964358480, -0.2044912620, -0.2186606530, -0.2297083790, -0.2435879930", \
                        "-0.1733153960, -0.1763844260, -0.1832546720, -0.1943520980, -0.2034487400, -0.2145817180, -0.2215368400, -0.2341136310, -0.2447660300, -0.2581654000", \
                        "-0.1920035010, -0.1933140000, -0.1990341000, -0.2086859030, -0.2173743000, -0.2281952610, -0.2351988840, -0.2461959330, -0.2568202000, -0.2706338090", \
                        "-0.2171134000, -0.2160019000, -0.2199613180, -0.2281816380, -0.2365832240, -0.2475688000, -0.2549972000, -0.2637096000, -0.2743338260, -0.2891982750");
                }
                fall_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.1403905600, -0.1580710540, -0.1812119480, -0.2136634290, -0.2411844020, -0.2795936520, -0.3123838520, -0.3674443370, -0.4134499720, -0.4893040270", \
                        "-0.1318023390, -0.1494735710, -0.1726367260, -0.2052143970, -0.2329544290, -0.2714323970, -0.3043170850, -0.3595070560, -0.4056124870, -0.4813806720", \
                        "-0.1344830630, -0.1521057740, -0.1752729170, -0.2077501070, -0.2351704060, -0.2732460620, -0.3057279260, -0.3602285330, -0.4057305030, -0.4805537560", \
                        "-0.1470779020, -0.1646174320, -0.1876864770, -0.2196762200, -0.2463816260, -0.2835773550, -0.3152433210, -0.3684199270, -0.4130095420, -0.4863524830", \
                        "-0.1597103220, -0.1773349580, -0.2001743050, -0.2317173740, -0.2579562430, -0.2946016100, -0.3257243170, -0.3779811390, -0.4218359690, -0.4941528420", \
                        "-0.1777889580, -0.1953374010, -0.2180784090, -0.2490057160, -0.2746944280, -0.3104585430, -0.3410084220, -0.3922488050, -0.4351727920, -0.5063935280", \
                        "-0.1927520490, -0.2100388730, -0.2325806590, -0.2630034320, -0.2882983720, -0.3238335000, -0.3537769000, -0.4042778120, -0.4467446510, -0.5169334870", \
                        "-0.2157670000, -0.2331649340, -0.2554908530, -0.2853620860, -0.3100679140, -0.3446850660, -0.3741566000, -0.4232855010, -0.4647962770, -0.5338885000", \
                        "-0.2330987490, -0.2503976000, -0.2724906630, -0.3016533000, -0.3258107000, -0.3601458000, -0.3892052000, -0.4377558460, -0.4784653000, -0.5467969130", \
                        "-0.2559725000, -0.2737764000, -0.2952832000, -0.3234717000, -0.3475303510, -0.3808748000, -0.4095728000, -0.4568159000, -0.4973403000, -0.5642766040");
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
