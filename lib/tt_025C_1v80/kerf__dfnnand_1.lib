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
            capacitance : 0.0055489966;
            direction : input;
            fall_capacitance : 0.0055168436;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0055811497;
        }
        pin ("D") {
            capacitance : 0.0037162882;
            direction : input;
            fall_capacitance : 0.0037157805;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037167959;
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0665924185, 0.0787047320, 0.0900385828, 0.1022194720, 0.1091213320, 0.1167416270, 0.1211377940, 0.1242603040, 0.1231649330, 0.1135616560", \
                        "0.0546946906, 0.0671474559, 0.0799454385, 0.0910983867, 0.0974449992, 0.1045336730, 0.1086025490, 0.1114576840, 0.1102437820, 0.1003761900", \
                        "0.0584444258, 0.0686285807, 0.0787010015, 0.0879784232, 0.0929842275, 0.0985836145, 0.1016032620, 0.1026307650, 0.0998720165, 0.0880198229", \
                        "0.0689313403, 0.0763216333, 0.0841997325, 0.0913206588, 0.0948472289, 0.0986219745, 0.1005007530, 0.1001304980, 0.0956936762, 0.0804292975", \
                        "0.0768112000, 0.0825016000, 0.0892906957, 0.0956218649, 0.0983796971, 0.1008516410, 0.1020626000, 0.1006700130, 0.0956534856, 0.0787318629", \
                        "0.0857820000, 0.0895221829, 0.0956304000, 0.1006609000, 0.1029269000, 0.1038246820, 0.1044842600, 0.1027914410, 0.0974327159, 0.0798651000", \
                        "0.0914395000, 0.0940941712, 0.0990000000, 0.1044596000, 0.1059943880, 0.1063526000, 0.1061776520, 0.1043882830, 0.0989583984, 0.0811403884", \
                        "0.0966862000, 0.0980897000, 0.1023761000, 0.1066953000, 0.1087588000, 0.1077905000, 0.1071183680, 0.1048797000, 0.0997544000, 0.0828064974", \
                        "0.0969105000, 0.0967644477, 0.1004548000, 0.1055082870, 0.1078184000, 0.1069318000, 0.1051456000, 0.1031772000, 0.0978621000, 0.0816659000", \
                        "0.0875095000, 0.0863364000, 0.0895713000, 0.0948083000, 0.0985185000, 0.0988823000, 0.0962502000, 0.0937818000, 0.0899270000, 0.0753922000");
                }
                fall_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.1066435110, 0.1240398200, 0.1462178320, 0.1743362610, 0.1978393460, 0.2313075480, 0.2603983400, 0.3104924350, 0.3540418700, 0.4303436120", \
                        "0.0950058494, 0.1124546400, 0.1346980670, 0.1630311710, 0.1866176420, 0.2202769460, 0.2494650100, 0.2996517790, 0.3431295360, 0.4190603270", \
                        "0.0951469150, 0.1125241620, 0.1346787220, 0.1623298790, 0.1853357640, 0.2181860380, 0.2467762040, 0.2961375920, 0.3389953770, 0.4141913910", \
                        "0.1032663430, 0.1206279910, 0.1422526010, 0.1691686640, 0.1914688780, 0.2234327280, 0.2510720000, 0.2991243240, 0.3411901150, 0.4152603610", \
                        "0.1099474990, 0.1272258990, 0.1486288870, 0.1749361700, 0.1968927810, 0.2283462000, 0.2554545610, 0.3027567550, 0.3442961700, 0.4176478000", \
                        "0.1177950760, 0.1350537980, 0.1560456930, 0.1818459890, 0.2035006630, 0.2341817010, 0.2607835220, 0.3073870470, 0.3484343000, 0.4208788960", \
                        "0.1228382000, 0.1401229390, 0.1608593560, 0.1863494160, 0.2074395440, 0.2378639950, 0.2642223480, 0.3103411000, 0.3508218330, 0.4228233000", \
                        "0.1275046000, 0.1443242180, 0.1649749730, 0.1899286000, 0.2105697000, 0.2404896000, 0.2663748000, 0.3119039550, 0.3520782210, 0.4235877000", \
                        "0.1271381000, 0.1435931480, 0.1636827000, 0.1884749000, 0.2094904000, 0.2390818000, 0.2644921870, 0.3098221470, 0.3496224890, 0.4206440000", \
                        "0.1173960000, 0.1333405640, 0.1531630130, 0.1776811000, 0.1985038000, 0.2279006000, 0.2531998000, 0.2978226000, 0.3376678000, 0.4083441000");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0524107137, -0.0646148837, -0.0773436363, -0.0887462851, -0.0959768987, -0.1038303920, -0.1082981850, -0.1112746120, -0.1095431780, -0.0979361831", \
                        "-0.0474838119, -0.0598404041, -0.0721968428, -0.0822447208, -0.0886149976, -0.0955069446, -0.0993008390, -0.1014583030, -0.0992274007, -0.0870322542", \
                        "-0.0557616463, -0.0654159956, -0.0747854704, -0.0829659442, -0.0877219948, -0.0930279605, -0.0956716141, -0.0961634587, -0.0927323268, -0.0789258827", \
                        "-0.0667376284, -0.0739875053, -0.0815753141, -0.0881983648, -0.0914681216, -0.0949586119, -0.0966317477, -0.0959040759, -0.0912038607, -0.0751012525", \
                        "-0.0748055000, -0.0802599000, -0.0870082957, -0.0930565358, -0.0954996243, -0.0979379374, -0.0990601362, -0.0974854994, -0.0923141375, -0.0748174384", \
                        "-0.0839446000, -0.0878391013, -0.0931909871, -0.0986932000, -0.1007569000, -0.1016341110, -0.1023926000, -0.1003460000, -0.0946772000, -0.0765610549", \
                        "-0.0898183000, -0.0924244000, -0.0975315000, -0.1023218000, -0.1038371000, -0.1041022000, -0.1044834120, -0.1021330000, -0.0965041000, -0.0785019486", \
                        "-0.0947153000, -0.0962202000, -0.1005190000, -0.1050850000, -0.1072541160, -0.1057333000, -0.1053482000, -0.1029259000, -0.0977929327, -0.0804759000", \
                        "-0.0951732000, -0.0953920000, -0.0992662928, -0.1038525890, -0.1062799000, -0.1050013000, -0.1033905000, -0.1013904000, -0.0960847000, -0.0792988000", \
                        "-0.0861162234, -0.0849181000, -0.0877031000, -0.0933714000, -0.0966601000, -0.0970661000, -0.0945207000, -0.0925663000, -0.0878618000, -0.0732243000");
                }
                fall_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0943425092, -0.1117895290, -0.1339669790, -0.1621568090, -0.1856565170, -0.2192385880, -0.2483205970, -0.2983917020, -0.3418248800, -0.4178011540", \
                        "-0.0878499728, -0.1052919700, -0.1274860100, -0.1557815370, -0.1792398360, -0.2127684620, -0.2417832810, -0.2916409360, -0.3348280670, -0.4104097010", \
                        "-0.0921696180, -0.1096316760, -0.1317414600, -0.1592430860, -0.1821290030, -0.2146731400, -0.2430702720, -0.2918985600, -0.3345284390, -0.4092457270", \
                        "-0.1014149590, -0.1185662690, -0.1402342920, -0.1672212000, -0.1894769990, -0.2211233470, -0.2488717110, -0.2965218680, -0.3384606960, -0.4121329510", \
                        "-0.1084640000, -0.1256445800, -0.1470093000, -0.1734098000, -0.1952677050, -0.2264410000, -0.2537520600, -0.3009259000, -0.3423348250, -0.4152797930", \
                        "-0.1163636000, -0.1337841330, -0.1546208000, -0.1806909000, -0.2020898000, -0.2328621250, -0.2594399800, -0.3059876600, -0.3468478820, -0.4191237670", \
                        "-0.1216088000, -0.1389065250, -0.1595109000, -0.1850056000, -0.2062490000, -0.2367618030, -0.2628975000, -0.3090858860, -0.3494210000, -0.4212948000", \
                        "-0.1261316000, -0.1434062000, -0.1634264000, -0.1886421000, -0.2094457000, -0.2395264000, -0.2654319000, -0.3107743520, -0.3506896000, -0.4222299410", \
                        "-0.1257453000, -0.1426399000, -0.1628254030, -0.1876578000, -0.2083790000, -0.2378972000, -0.2637744430, -0.3085924000, -0.3484632000, -0.4196689000", \
                        "-0.1159910000, -0.1326589000, -0.1524632000, -0.1765839000, -0.1969721000, -0.2263292000, -0.2517743000, -0.2963267000, -0.3363560000, -0.4070295000");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.1606776477;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.1307589200, 0.1349016360, 0.1389728080, 0.1495973980, 0.1599887230, 0.1869063050, 0.2132644560, 0.2820479160, 0.3501474270, 0.5299027530, 0.7091412110, 1.1848278400, 1.6592872400", \
                        "0.1334583700, 0.1376099000, 0.1416848110, 0.1522971280, 0.1626944710, 0.1896124150, 0.2159720550, 0.2847544360, 0.3528558400, 0.5326132850, 0.7118545490, 1.1875423000, 1.6620061900", \
                        "0.1362548010, 0.1403977400, 0.1444775530, 0.1550908660, 0.1654830440, 0.1924004790, 0.2187592600, 0.2875430310, 0.3556425190, 0.5354035700, 0.7146478680, 1.1903420700, 1.6647997000", \
                        "0.1428838570, 0.1470248120, 0.1511034350, 0.1617102430, 0.1721047460, 0.1990248280, 0.2253834240, 0.2941663910, 0.3622687660, 0.5420346560, 0.7212856720, 1.1969883500, 1.6714502600", \
                        "0.1496729310, 0.1538143990, 0.1578898560, 0.1685072830, 0.1788973680, 0.2058107590, 0.2321672950, 0.3009517490, 0.3690552560, 0.5488272410, 0.7280845870, 1.2037980600, 1.6782605900", \
                        "0.1656173580, 0.1697570750, 0.1738337940, 0.1844461690, 0.1948322480, 0.2217408590, 0.2480971520, 0.3168838930, 0.3849918440, 0.5647784950, 0.7440484320, 1.2197828100, 1.6942514100", \
                        "0.1816400690, 0.1857783180, 0.1898507820, 0.2004608650, 0.2108434420, 0.2377483650, 0.2641040970, 0.3328967560, 0.4010120460, 0.5808113660, 0.7600940340, 1.2358480000, 1.7103245900", \
                        "0.2163112190, 0.2204329950, 0.2244973950, 0.2350826080, 0.2454541920, 0.2723640360, 0.2987393810, 0.3675840220, 0.4357349930, 0.6155918780, 0.7949101090, 1.2707237800, 1.7452244300", \
                        "0.2462204500, 0.2503344860, 0.2543809790, 0.2649625340, 0.2753266740, 0.3022411990, 0.3286323150, 0.3975254650, 0.4657115290, 0.6456207390, 0.8249696140, 1.3008347500, 1.7753626400", \
                        "0.3037833250, 0.3078669390, 0.3119148950, 0.3224655140, 0.3328210890, 0.3597539350, 0.3861783230, 0.4551632140, 0.5234119770, 0.7034147530, 0.8828158960, 1.3587689300, 1.8333497800", \
                        "0.3519299090, 0.3560125980, 0.3600439360, 0.3705760090, 0.3809341220, 0.4078714340, 0.4343215170, 0.5033595010, 0.5716556330, 0.7517290680, 0.9311689120, 1.4071795600, 1.8818004300", \
                        "0.4438447080, 0.4479214530, 0.4519457500, 0.4624482130, 0.4727971330, 0.4997445120, 0.5262288300, 0.5953574320, 0.6637165390, 0.8438930210, 1.0233946600, 1.4994900300, 1.9741688800", \
                        "0.5211268220, 0.5251974540, 0.5292154700, 0.5397063860, 0.5500405490, 0.5769821820, 0.6034864270, 0.6726798310, 0.7410822300, 0.9213281220, 1.1008653600, 1.5770169000, 2.0517281500");
                }
                rise_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0461227121, 0.0514889561, 0.0570513284, 0.0720428544, 0.0854673870, 0.1172557360, 0.1468962780, 0.2219422840, 0.2947191980, 0.4830834790, 0.6676638080, 1.1488737600, 1.6237048700", \
                        "0.0461233858, 0.0514945095, 0.0570519901, 0.0720413686, 0.0854677187, 0.1172562650, 0.1468959830, 0.2219437050, 0.2947217500, 0.4830826770, 0.6676633150, 1.1488734400, 1.6237056100", \
                        "0.0461243122, 0.0514939077, 0.0570518001, 0.0720459147, 0.0854669891, 0.1172558910, 0.1468964130, 0.2219442810, 0.2947198600, 0.4830833670, 0.6676646020, 1.1488765500, 1.6237054300", \
                        "0.0461229804, 0.0514900344, 0.0570519924, 0.0720412789, 0.0854657357, 0.1172565180, 0.1468982360, 0.2219407530, 0.2947214650, 0.4830827340, 0.6676652990, 1.1488758400, 1.6237054900", \
                        "0.0461237421, 0.0514946476, 0.0570527255, 0.0720388241, 0.0854703994, 0.1172564520, 0.1468961470, 0.2219436690, 0.2947192660, 0.4830834980, 0.6676643930, 1.1488767100, 1.6237060000", \
                        "0.0461253850, 0.0514916622, 0.0570536721, 0.0720424432, 0.0854689694, 0.1172576420, 0.1468980790, 0.2219441710, 0.2947192930, 0.4830834710, 0.6676640170, 1.1488764500, 1.6237059800", \
                        "0.0461287425, 0.0514961731, 0.0570574100, 0.0720426555, 0.0854713278, 0.1172581470, 0.1468994620, 0.2219436310, 0.2947213360, 0.4830834950, 0.6676644000, 1.1488768500, 1.6237054500", \
                        "0.0461758144, 0.0515336559, 0.0570952327, 0.0720779865, 0.0854927626, 0.1172688130, 0.1469054670, 0.2219471280, 0.2947203730, 0.4830840480, 0.6676642790, 1.1488778200, 1.6237053400", \
                        "0.0462892608, 0.0516389013, 0.0571782675, 0.0721532030, 0.0855529392, 0.1173041820, 0.1469287690, 0.2219543180, 0.2947221220, 0.4830843200, 0.6676641770, 1.1488775000, 1.6237051400", \
                        "0.0465232135, 0.0518529430, 0.0573963169, 0.0723135361, 0.0856741432, 0.1173904740, 0.1469943360, 0.2219899610, 0.2947452250, 0.4830844700, 0.6676657600, 1.1488777300, 1.6237059400", \
                        "0.0467714151, 0.0520826387, 0.0576078651, 0.0724808481, 0.0858095466, 0.1174810050, 0.1470649870, 0.2220228090, 0.2947609600, 0.4830923970, 0.6676705040, 1.1488776200, 1.6237054800", \
                        "0.0473197528, 0.0525892104, 0.0580669099, 0.0728439620, 0.0861024503, 0.1176884520, 0.1472332920, 0.2221311070, 0.2948218310, 0.4831023050, 0.6676722130, 1.1488814800, 1.6237070900", \
                        "0.0478049246, 0.0530345334, 0.0584579228, 0.0731590217, 0.0863419196, 0.1178567110, 0.1473804960, 0.2222456330, 0.2949007550, 0.4831220650, 0.6676745460, 1.1488811900, 1.6237095900");
                }
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.1606777320, 0.1627898250, 0.1648307630, 0.1699976470, 0.1749190790, 0.1873444150, 0.1993018870, 0.2302550330, 0.2608871330, 0.3419690720, 0.4229379010, 0.6375467660, 0.8519209790", \
                        "0.1633904630, 0.1655036450, 0.1675437510, 0.1727105800, 0.1776319100, 0.1900582900, 0.2020167230, 0.2329675360, 0.2635964960, 0.3446700170, 0.4256364670, 0.6402433270, 0.8546198730", \
                        "0.1661845750, 0.1682966050, 0.1703370840, 0.1755032160, 0.1804261630, 0.1928507910, 0.2048095360, 0.2357618900, 0.2663868370, 0.3474535810, 0.4284156390, 0.6430224860, 0.8573999400", \
                        "0.1728230070, 0.1749352270, 0.1769759310, 0.1821432490, 0.1870658520, 0.1994924870, 0.2114521250, 0.2424013160, 0.2730188650, 0.3540679860, 0.4350232220, 0.6496274870, 0.8640075720", \
                        "0.1796232270, 0.1817369020, 0.1837765590, 0.1889440030, 0.1938671630, 0.2062961700, 0.2182565040, 0.2492040260, 0.2798156020, 0.3608483320, 0.4417958390, 0.6563955200, 0.8707791030", \
                        "0.1955911080, 0.1977042590, 0.1997448290, 0.2049134660, 0.2098375410, 0.2222690050, 0.2342310810, 0.2651765990, 0.2957768840, 0.3767761530, 0.4577047490, 0.6722942160, 0.8866819270", \
                        "0.2116353730, 0.2137489950, 0.2157897990, 0.2209597630, 0.2258841180, 0.2383167690, 0.2502811620, 0.2812258590, 0.3118195450, 0.3927888740, 0.4736994460, 0.6882767920, 0.9026667120", \
                        "0.2463690470, 0.2484830640, 0.2505251410, 0.2556941690, 0.2606193700, 0.2730543900, 0.2850212000, 0.3159691370, 0.3465548210, 0.4274758440, 0.5083485330, 0.7228904910, 0.9372821210", \
                        "0.2763316060, 0.2784437720, 0.2804862730, 0.2856572720, 0.2905822000, 0.3030199070, 0.3149890540, 0.3459419330, 0.3765234330, 0.4574165490, 0.5382559500, 0.7527630630, 0.9671517150", \
                        "0.3339829360, 0.3360953580, 0.3381361960, 0.3433059270, 0.3482343950, 0.3606760210, 0.3726464070, 0.4036025380, 0.4341849420, 0.5150448940, 0.5958369100, 0.8102664530, 1.0246343600", \
                        "0.3822031660, 0.3843153120, 0.3863562390, 0.3915273720, 0.3964560260, 0.4088994610, 0.4208723760, 0.4518318290, 0.4824165220, 0.5632650910, 0.6440299500, 0.8583949300, 1.0727369200", \
                        "0.4742463650, 0.4763582420, 0.4784000300, 0.4835730160, 0.4885022270, 0.5009493650, 0.5129247230, 0.5438855390, 0.5744710650, 0.6553183650, 0.7360591080, 0.9503271380, 1.1646076900", \
                        "0.5516303580, 0.5537421920, 0.5557839170, 0.5609575040, 0.5658900590, 0.5783400360, 0.5903177950, 0.6212766170, 0.6518601950, 0.7327043930, 0.8134419590, 1.0276638200, 1.2418958100");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0219861900, 0.0241981873, 0.0263750857, 0.0320892193, 0.0377385443, 0.0526658964, 0.0675767453, 0.1073941690, 0.1475012810, 0.2544874080, 0.3616553160, 0.6461483230, 0.9306155370", \
                        "0.0220029731, 0.0241998531, 0.0263694353, 0.0320918712, 0.0377547643, 0.0526700345, 0.0675786265, 0.1073986650, 0.1475023600, 0.2544874480, 0.3616553190, 0.6461490610, 0.9306162720", \
                        "0.0219865457, 0.0241988716, 0.0263758735, 0.0320947802, 0.0377375439, 0.0526630357, 0.0675726242, 0.1073969480, 0.1475056130, 0.2544875880, 0.3616553240, 0.6461484950, 0.9306159460", \
                        "0.0219899952, 0.0241626062, 0.0263500663, 0.0320717964, 0.0377571947, 0.0526620499, 0.0675729667, 0.1073963820, 0.1475006130, 0.2544874960, 0.3616538690, 0.6461490700, 0.9306162850", \
                        "0.0219940240, 0.0241914386, 0.0263681446, 0.0320818286, 0.0377403052, 0.0526681578, 0.0675771275, 0.1073988130, 0.1475038620, 0.2544876500, 0.3616553500, 0.6461491450, 0.9306160100", \
                        "0.0219968326, 0.0241936311, 0.0263654688, 0.0320955829, 0.0377405341, 0.0526671948, 0.0675695618, 0.1073980760, 0.1475022650, 0.2544877530, 0.3616549260, 0.6461490690, 0.9306163490", \
                        "0.0219910422, 0.0241961388, 0.0263731717, 0.0320709939, 0.0377445505, 0.0526624054, 0.0675691429, 0.1073932370, 0.1475054150, 0.2544879180, 0.3616549210, 0.6461488350, 0.9306161360", \
                        "0.0219927104, 0.0241954942, 0.0263495655, 0.0320711906, 0.0377414665, 0.0526605670, 0.0675712192, 0.1073962870, 0.1475017990, 0.2544881270, 0.3616554000, 0.6461490660, 0.9306162280", \
                        "0.0219897640, 0.0241618508, 0.0263634644, 0.0320727939, 0.0377365268, 0.0526602688, 0.0675732120, 0.1073954840, 0.1475025350, 0.2544881190, 0.3616552990, 0.6461491640, 0.9306162580", \
                        "0.0219778528, 0.0241924679, 0.0263651925, 0.0320981441, 0.0377541526, 0.0526481967, 0.0675678274, 0.1073883590, 0.1474989610, 0.2544842330, 0.3616549670, 0.6461489580, 0.9306162630", \
                        "0.0219814791, 0.0242058407, 0.0263830909, 0.0320695208, 0.0377480130, 0.0526585330, 0.0675603611, 0.1073855990, 0.1474956090, 0.2544801930, 0.3616525340, 0.6461481410, 0.9306163520", \
                        "0.0220087931, 0.0242163324, 0.0263679805, 0.0320781971, 0.0377439650, 0.0526484674, 0.0675489659, 0.1073669800, 0.1474768170, 0.2544752450, 0.3616493940, 0.6461473920, 0.9306150550", \
                        "0.0220320189, 0.0242340721, 0.0263793245, 0.0321141367, 0.0377432046, 0.0526447119, 0.0675417876, 0.1073497130, 0.1474595220, 0.2544610180, 0.3616404300, 0.6461468890, 0.9306151430");
                }
            }
        }
    }
}
