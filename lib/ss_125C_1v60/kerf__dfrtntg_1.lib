library ("kerf_sky130__ss_125C_1v60__kerf__dfrtntg_1") {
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
    cell ("kerf__dfrtntg_1") {
        area : 22.5216000000;
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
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
            capacitance : 0.0015176698;
            direction : input;
            fall_capacitance : 0.0015173740;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015179657;
        }
        pin ("D") {
            capacitance : 0.0021351200;
            direction : input;
            fall_capacitance : 0.0021347618;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0021354782;
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                rise_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0608781876, 0.0744626918, 0.0901071248, 0.1095515680, 0.1255144200, 0.1465090510, 0.1639150150, 0.1914922730, 0.2123484470, 0.2412201580", \
                        "0.0394934893, 0.0532459929, 0.0692507263, 0.0891352862, 0.1054040970, 0.1267319550, 0.1443828090, 0.1723123000, 0.1933954440, 0.2225224210", \
                        "0.0138572688, 0.0273302578, 0.0432834702, 0.0632856147, 0.0797069901, 0.1012980520, 0.1191507410, 0.1473407700, 0.1685946890, 0.1979799710", \
                        "-0.0218870430, -0.0085976123, 0.0066993147, 0.0261704186, 0.0424174825, 0.0640210372, 0.0820066937, 0.1104782770, 0.1319326120, 0.1615673440", \
                        "-0.0546237597, -0.0411272079, -0.0260228868, -0.0070556957, 0.0088729850, 0.0302397285, 0.0482102306, 0.0768576485, 0.0985193801, 0.1284594160", \
                        "-0.1014225600, -0.0877290409, -0.0726009351, -0.0539155152, -0.0382906464, -0.0173306464, 0.0004141472, 0.0289802065, 0.0507873347, 0.0811187744", \
                        "-0.1416142340, -0.1278316690, -0.1127426620, -0.0941121413, -0.0786086481, -0.0578289564, -0.0402363130, -0.0118939363, 0.0098390044, 0.0402939337", \
                        "-0.2100376780, -0.1961480170, -0.1812044140, -0.1627418550, -0.1474064300, -0.1268644850, -0.1093640120, -0.0811988686, -0.0596645745, -0.0294041734", \
                        "-0.2673732760, -0.2534498100, -0.2386542550, -0.2205131860, -0.2054546830, -0.1852388610, -0.1679177160, -0.1398688450, -0.1184171690, -0.0883640209", \
                        "-0.3599587320, -0.3461688510, -0.3317554650, -0.3144630710, -0.3002901770, -0.2810497430, -0.2645021220, -0.2372453140, -0.2161160200, -0.1863625360");
                }
                fall_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.1392354220, 0.1559386090, 0.1784635820, 0.2121872530, 0.2439234270, 0.2912565320, 0.3321100450, 0.4026567380, 0.4640459350, 0.5709033110", \
                        "0.1195011700, 0.1362128210, 0.1587440560, 0.1924996400, 0.2242873970, 0.2716060560, 0.3124009160, 0.3829144900, 0.4442921530, 0.5511470230", \
                        "0.0995200145, 0.1162356640, 0.1388066600, 0.1725695430, 0.2041279430, 0.2508781930, 0.2912303260, 0.3610949630, 0.4220093520, 0.5282441750", \
                        "0.0776342710, 0.0942895582, 0.1167008330, 0.1500603910, 0.1812450300, 0.2272950020, 0.2670558380, 0.3358797360, 0.3959385290, 0.5008345110", \
                        "0.0604212651, 0.0770287240, 0.0992208459, 0.1322203280, 0.1631850630, 0.2088561390, 0.2482918290, 0.3164525890, 0.3759343850, 0.4797679830", \
                        "0.0358091146, 0.0524733209, 0.0745708211, 0.1073629690, 0.1381894090, 0.1835766010, 0.2227332700, 0.2902560530, 0.3491812290, 0.4519886790", \
                        "0.0142404875, 0.0309822825, 0.0531581656, 0.0859641507, 0.1167994200, 0.1621178730, 0.2011598770, 0.2682859640, 0.3268605960, 0.4290446160", \
                        "-0.0229591832, -0.0061937039, 0.0161487459, 0.0490940729, 0.0800478768, 0.1254394810, 0.1644368660, 0.2311338530, 0.2892710460, 0.3906621970", \
                        "-0.0547673215, -0.0379987059, -0.0155761151, 0.0174669846, 0.0485315187, 0.0940650698, 0.1331191850, 0.1996282460, 0.2574981070, 0.3583888440", \
                        "-0.1081184060, -0.0913785367, -0.0689395804, -0.0358537115, -0.0046507177, 0.0411408245, 0.0803809206, 0.1468015100, 0.2044061550, 0.3047273410");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0306140937, 0.0167824011, 0.0031833331, -0.0117371888, -0.0237651040, -0.0396843109, -0.0518616758, -0.0686944059, -0.0788095425, -0.0867355440", \
                        "0.0480146879, 0.0339310172, 0.0203045914, 0.0056196219, -0.0061726283, -0.0218323346, -0.0339373387, -0.0509067820, -0.0612752002, -0.0697694256", \
                        "0.0708011712, 0.0566645916, 0.0426701123, 0.0279209815, 0.0161602506, 0.0005755119, -0.0114892243, -0.0285890037, -0.0392688830, -0.0485538675", \
                        "0.1047229010, 0.0904373213, 0.0761124595, 0.0612060451, 0.0493873611, 0.0337017817, 0.0215241067, 0.0041352203, -0.0069886501, -0.0174205567", \
                        "0.1349866750, 0.1206582940, 0.1062806770, 0.0912651810, 0.0794924651, 0.0637353882, 0.0514163686, 0.0336254762, 0.0219898232, 0.0103201424", \
                        "0.1772720830, 0.1630261760, 0.1487069320, 0.1335971940, 0.1219246690, 0.1061546500, 0.0936534831, 0.0753365680, 0.0630623091, 0.0498853779", \
                        "0.2132014920, 0.1990797420, 0.1848628560, 0.1697738860, 0.1581846500, 0.1425374300, 0.1299724530, 0.1113295810, 0.0986223196, 0.0844245631", \
                        "0.2732411320, 0.2593514860, 0.2453356500, 0.2303550420, 0.2189567360, 0.2035777680, 0.1910977190, 0.1721274930, 0.1588533370, 0.1432476530", \
                        "0.3233865560, 0.3096707180, 0.2958251510, 0.2809383190, 0.2697596350, 0.2546053410, 0.2423147670, 0.2233083670, 0.2097393770, 0.1932454120", \
                        "0.4062496960, 0.3927628000, 0.3791729230, 0.3644221210, 0.3535973730, 0.3388543950, 0.3268938610, 0.3081820150, 0.2944068330, 0.2769565290");
                }
                fall_constraint ("kerf_constraint_10_10") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0894331272, -0.1061328640, -0.1286748360, -0.1624532950, -0.1939785300, -0.2386442880, -0.2773087950, -0.3441762840, -0.4022197850, -0.5028866360", \
                        "-0.0760037531, -0.0926896263, -0.1152916820, -0.1489945010, -0.1801757960, -0.2245546210, -0.2629898170, -0.3295248000, -0.3873357220, -0.4876965270", \
                        "-0.0630214880, -0.0796481520, -0.1020557640, -0.1352993260, -0.1661692920, -0.2103490750, -0.2485217210, -0.3146507730, -0.3721436300, -0.4720565490", \
                        "-0.0458484814, -0.0623817661, -0.0844514456, -0.1172399900, -0.1478970340, -0.1919819340, -0.2299047330, -0.2956694170, -0.3528729280, -0.4523392480", \
                        "-0.0312350618, -0.0478098713, -0.0697803354, -0.1023965790, -0.1329612220, -0.1770616490, -0.2148470450, -0.2804229100, -0.3374976370, -0.4367951680", \
                        "-0.0099309165, -0.0266392393, -0.0487168035, -0.0813166417, -0.1118800440, -0.1560971550, -0.1937793990, -0.2591441560, -0.3160844680, -0.4152309330", \
                        "0.0088119294, -0.0079621386, -0.0301956895, -0.0628726246, -0.0935029952, -0.1378810740, -0.1755721210, -0.2407944220, -0.2976274600, -0.3966375370", \
                        "0.0408773025, 0.0241075953, 0.0017076459, -0.0311261597, -0.0619077624, -0.1066255150, -0.1444898780, -0.2095832520, -0.2662858480, -0.3651183740", \
                        "0.0683636546, 0.0516556747, 0.0292010924, -0.0037274502, -0.0346305267, -0.0796252526, -0.1177303190, -0.1828018730, -0.2394489690, -0.3381558030", \
                        "0.1152273640, 0.0985775805, 0.0761412841, 0.0431748018, 0.0121167693, -0.0332956522, -0.0718135172, -0.1370046460, -0.1936402060, -0.2922333830");
                }
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0055829748;
            direction : input;
            fall_capacitance : 0.0055193094;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0056466402;
            timing () {
                related_pin : "CLK_N";
                timing_type : "recovery_falling";
                rise_constraint ("kerf_constraint_10_12") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.1750000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.3750000000, 1.5000000000");
                    values("0.0663999361, 0.0801455120, 0.0950351876, 0.1144104400, 0.1310253460, 0.1538777780, 0.1727205000, 0.2044815890, 0.2306534130, 0.2535989100, 0.2647268060, 0.2762979650", \
                        "0.0449921543, 0.0588396223, 0.0739610531, 0.0937294296, 0.1106680260, 0.1338986580, 0.1530083570, 0.1850993980, 0.2113761420, 0.2341345530, 0.2449467050, 0.2559538970", \
                        "0.0192473789, 0.0329082707, 0.0479170265, 0.0676190664, 0.0846120477, 0.1080321670, 0.1273328520, 0.1596384760, 0.1859611030, 0.2085810680, 0.2191872860, 0.2297730420", \
                        "-0.0164088495, -0.0029039454, 0.0116965370, 0.0308245827, 0.0473709653, 0.0704465332, 0.0897083316, 0.1220954190, 0.1484101890, 0.1707687380, 0.1810827640, 0.1911839280", \
                        "-0.0490601055, -0.0353659927, -0.0208208604, -0.0019421155, 0.0143115568, 0.0368669862, 0.0557922493, 0.0880222037, 0.1143919930, 0.1366501520, 0.1467825300, 0.1565622400", \
                        "-0.0957633737, -0.0818602785, -0.0671637636, -0.0484201670, -0.0323228349, -0.0100973403, 0.0084068905, 0.0399723011, 0.0662309004, 0.0884950229, 0.0985557078, 0.1081413320", \
                        "-0.1358815390, -0.1218934360, -0.1070890950, -0.0883452779, -0.0723541433, -0.0502527731, -0.0318494073, -0.0006666010, 0.0252777474, 0.0474557678, 0.0574936292, 0.0670267311", \
                        "-0.2041919070, -0.1901248500, -0.1752460320, -0.1564924340, -0.1406616830, -0.1188560520, -0.1005735100, -0.0694922364, -0.0437841382, -0.0218700684, -0.0119129699, -0.0024475040", \
                        "-0.2614642690, -0.2473788420, -0.2324926080, -0.2138500590, -0.1982085480, -0.1767782630, -0.1587376510, -0.1278112800, -0.1020398390, -0.0801574968, -0.0702528940, -0.0608382976", \
                        "-0.3539913240, -0.3400108750, -0.3252437770, -0.3070371580, -0.2919641420, -0.2714345520, -0.2541961150, -0.2243329950, -0.1988980430, -0.1770127320, -0.1670950930, -0.1576904540");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.0901395681;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.2966576630, 0.3042079280, 0.3110211730, 0.3271935710, 0.3418141610, 0.3778981420, 0.4127473000, 0.5038634700, 0.5943552890, 0.8339275110, 1.0733039500, 1.7081092400, 2.3416256400", \
                        "0.2994445240, 0.3069901000, 0.3138035420, 0.3299800870, 0.3445982890, 0.3806794670, 0.4155263500, 0.5066458440, 0.5971375230, 0.8367094860, 1.0760878900, 1.7109029300, 2.3444329900", \
                        "0.3022991230, 0.3098472350, 0.3166606170, 0.3328353640, 0.3474553880, 0.3835365270, 0.4183840100, 0.5094999230, 0.5999943750, 0.8395663990, 1.0789459900, 1.7137678700, 2.3473160800", \
                        "0.3090413680, 0.3165893400, 0.3234010400, 0.3395775730, 0.3541976480, 0.3902778880, 0.4251277300, 0.5162437470, 0.6067366840, 0.8463085870, 1.0856886600, 1.7205269800, 2.3541146100", \
                        "0.3159218260, 0.3234692950, 0.3302837670, 0.3464589960, 0.3610788040, 0.3971591100, 0.4320088630, 0.5231248240, 0.6136177510, 0.8531899430, 1.0925707400, 1.7274265400, 2.3610545200", \
                        "0.3320674720, 0.3396153990, 0.3464286450, 0.3626055610, 0.3772242910, 0.4133046640, 0.4481529920, 0.5392692140, 0.6297633740, 0.8693354060, 1.1087184400, 1.7436129200, 2.3773270100", \
                        "0.3483944600, 0.3559423400, 0.3627557420, 0.3789324270, 0.3935503980, 0.4296311020, 0.4644790640, 0.5555972050, 0.6460888370, 0.8856608290, 1.1250453100, 1.7599747900, 2.3937728100", \
                        "0.3850151630, 0.3925623950, 0.3993753730, 0.4155522030, 0.4301689240, 0.4662510820, 0.5011011290, 0.5922159360, 0.6827095440, 0.9222812880, 1.1616677700, 1.7966672300, 2.4306395400", \
                        "0.4180910170, 0.4256367970, 0.4324498750, 0.4486252300, 0.4632446930, 0.4993249440, 0.5341743160, 0.6252917870, 0.7157840740, 0.9553551560, 1.1947437300, 1.8297974100, 2.4639202100", \
                        "0.4813063530, 0.4888533900, 0.4956652070, 0.5118392110, 0.5264564270, 0.5625361800, 0.5973865320, 0.6884993640, 0.7789920470, 1.0185633200, 1.2579541000, 1.8930949700, 2.5274902800", \
                        "0.5331651810, 0.5407104910, 0.5475216960, 0.5636972270, 0.5783172160, 0.6143949660, 0.6492420410, 0.7403559180, 0.8308468870, 1.0704182200, 1.3098099300, 1.9450053700, 2.5796011800", \
                        "0.6293599660, 0.6369041660, 0.6437168540, 0.6598894340, 0.6745067190, 0.7105817250, 0.7454276040, 0.8365384800, 0.9270295340, 1.1665998600, 1.4059922100, 2.0412515600, 2.6761434300", \
                        "0.7064384390, 0.7139813300, 0.7207914880, 0.7369616210, 0.7515772200, 0.7876524110, 0.8224972550, 0.9136052060, 1.0040952600, 1.2436653900, 1.4830584200, 2.1183431100, 2.7533965600");
                }
                rise_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0249131771, 0.0319715550, 0.0387261190, 0.0559346268, 0.0729704096, 0.1189050350, 0.1658939850, 0.2925747860, 0.4200575050, 0.7592297800, 1.0987407300, 2.0002116100, 2.9017372300", \
                        "0.0248982075, 0.0319699355, 0.0387247180, 0.0559473912, 0.0729705973, 0.1189055330, 0.1658971230, 0.2925749600, 0.4200577670, 0.7592294540, 1.0987403600, 2.0002124300, 2.9017378900", \
                        "0.0249133295, 0.0319493261, 0.0387374371, 0.0559473111, 0.0729705705, 0.1189049670, 0.1658953950, 0.2925743130, 0.4200574670, 0.7592297110, 1.0987405200, 2.0002127400, 2.9017376000", \
                        "0.0249143219, 0.0319732183, 0.0387235055, 0.0559484780, 0.0729697843, 0.1189040030, 0.1658927340, 0.2925752210, 0.4200575610, 0.7592294270, 1.0987404800, 2.0002122800, 2.9017373700", \
                        "0.0249121776, 0.0319663787, 0.0387142538, 0.0559467362, 0.0729702151, 0.1189050210, 0.1658927720, 0.2925752760, 0.4200576800, 0.7592295430, 1.0987408500, 2.0002121100, 2.9017369800", \
                        "0.0249131717, 0.0319521181, 0.0387257091, 0.0559474435, 0.0729697332, 0.1189048930, 0.1658926790, 0.2925750010, 0.4200575910, 0.7592294760, 1.0987408400, 2.0002122600, 2.9017375000", \
                        "0.0249126143, 0.0319682436, 0.0387357372, 0.0559473110, 0.0729635632, 0.1189051050, 0.1658969710, 0.2925752540, 0.4200571560, 0.7592296840, 1.0987402900, 2.0002116000, 2.9017374600", \
                        "0.0249123943, 0.0319653772, 0.0387221274, 0.0559467165, 0.0729702042, 0.1189037110, 0.1658935660, 0.2925746060, 0.4200577180, 0.7592291180, 1.0987405400, 2.0002116500, 2.9017372000", \
                        "0.0249111118, 0.0319697262, 0.0387331748, 0.0559442205, 0.0729690807, 0.1189028780, 0.1658960920, 0.2925749100, 0.4200576110, 0.7592280500, 1.0987407100, 2.0002108300, 2.9017368700", \
                        "0.0248989261, 0.0319617790, 0.0387244243, 0.0559377776, 0.0729618542, 0.1188988810, 0.1658889350, 0.2925735280, 0.4200569590, 0.7592290790, 1.0987410700, 2.0002200700, 2.9017376900", \
                        "0.0248939305, 0.0319434110, 0.0387247857, 0.0559280582, 0.0729612879, 0.1188961020, 0.1658917450, 0.2925701270, 0.4200552680, 0.7592295160, 1.0987406300, 2.0002134700, 2.9017372800", \
                        "0.0248862427, 0.0319389335, 0.0386877959, 0.0559225908, 0.0729485388, 0.1188939810, 0.1658873620, 0.2925702530, 0.4200559250, 0.7592292720, 1.0987396000, 2.0002136400, 2.9017376800", \
                        "0.0248714046, 0.0319349940, 0.0386845953, 0.0559146632, 0.0729456858, 0.1188879870, 0.1658809590, 0.2925687790, 0.4200537940, 0.7592283170, 1.0987409200, 2.0002133900, 2.9017378000");
                }
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.2582282310, 0.2654774110, 0.2718736300, 0.2862533070, 0.2985546680, 0.3273678510, 0.3541248470, 0.4228016330, 0.4907742500, 0.6706083860, 0.8491179740, 1.3120363500, 1.7611884300", \
                        "0.2609899240, 0.2682396370, 0.2746333190, 0.2890152940, 0.3013139740, 0.3301274790, 0.3568846730, 0.4255605930, 0.4935331150, 0.6733782080, 0.8519348600, 1.3151146700, 1.7645486800", \
                        "0.2638324170, 0.2710810090, 0.2774757950, 0.2918572540, 0.3041557060, 0.3329685840, 0.3597254130, 0.4284006650, 0.4963741220, 0.6762295880, 0.8548321180, 1.3182684500, 1.7679819600", \
                        "0.2705561180, 0.2778046340, 0.2842004110, 0.2985794850, 0.3108772000, 0.3396901140, 0.3664456930, 0.4351215690, 0.5030944660, 0.6829714240, 0.8616755530, 1.3256870200, 1.7760395500", \
                        "0.2774423010, 0.2846883660, 0.2910848830, 0.3054632010, 0.3177616190, 0.3465732240, 0.3733286560, 0.4420037340, 0.5099772940, 0.6898734980, 0.8686721920, 1.3332380200, 1.7842195900", \
                        "0.2936598260, 0.3009033000, 0.3072995250, 0.3216762450, 0.3339753610, 0.3627868570, 0.3895421500, 0.4582173240, 0.5261910730, 0.7061240350, 0.8851141260, 1.3508818500, 1.8032776000", \
                        "0.3101065740, 0.3173543840, 0.3237498440, 0.3381271150, 0.3504262640, 0.3792380110, 0.4059938990, 0.4746683600, 0.5426424670, 0.7226035390, 0.9017550220, 1.3686225300, 1.8223794500", \
                        "0.3474160410, 0.3546646950, 0.3610624070, 0.3754408070, 0.3877381550, 0.4165503550, 0.4433064280, 0.5119816090, 0.5799561060, 0.7599596670, 0.9393890300, 1.4084454500, 1.8651384300", \
                        "0.3815718790, 0.3888204810, 0.3952172630, 0.4095935360, 0.4218921940, 0.4507045370, 0.4774608550, 0.5461379970, 0.6141130600, 0.7941394040, 0.9737531070, 1.4445757900, 1.9039193800", \
                        "0.4474294280, 0.4546822600, 0.4610816000, 0.4754630090, 0.4877624280, 0.5165787330, 0.5433394150, 0.6120211110, 0.6799991550, 0.8600470070, 1.0398784400, 1.5135394900, 1.9779472000", \
                        "0.5018492200, 0.5091029610, 0.5155019470, 0.5298838360, 0.5421852130, 0.5710020190, 0.5977655620, 0.6664545310, 0.7344351010, 0.9144891730, 1.0944020500, 1.5697308000, 2.0379237100", \
                        "0.6038088480, 0.6110690620, 0.6174715460, 0.6318618630, 0.6441653860, 0.6729929340, 0.6997642540, 0.7684620280, 0.8364473460, 1.0165075600, 1.1964645700, 1.6734355100, 2.1468619900", \
                        "0.6864586700, 0.6937262790, 0.7001337410, 0.7145291410, 0.7268383000, 0.7556768540, 0.7824556990, 0.8511656060, 0.9191557900, 1.0992214300, 1.2791830000, 1.7566112200, 2.2324074600");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0224798848, 0.0280918430, 0.0331035532, 0.0452578321, 0.0568880041, 0.0880641606, 0.1202850280, 0.2085425670, 0.2984459450, 0.5389141770, 0.7798524600, 1.4195251100, 2.0592112000", \
                        "0.0224769783, 0.0280867240, 0.0331088964, 0.0452446884, 0.0568885439, 0.0880711442, 0.1202839960, 0.2085420500, 0.2984457640, 0.5389146370, 0.7798525620, 1.4195254100, 2.0592109400", \
                        "0.0224756800, 0.0280787643, 0.0331084694, 0.0452430970, 0.0568883677, 0.0880699360, 0.1202776380, 0.2085386080, 0.2984455800, 0.5389140780, 0.7798524790, 1.4195248900, 2.0592109000", \
                        "0.0224724232, 0.0280850172, 0.0330853536, 0.0452381201, 0.0568819798, 0.0880581531, 0.1202815920, 0.2085412550, 0.2984452590, 0.5389147480, 0.7798524870, 1.4195252200, 2.0592109600", \
                        "0.0224651830, 0.0280579249, 0.0330892370, 0.0452401949, 0.0568751952, 0.0880688705, 0.1202781390, 0.2085379670, 0.2984450420, 0.5389145800, 0.7798520130, 1.4195251600, 2.0592109100", \
                        "0.0224504599, 0.0280544551, 0.0330789746, 0.0452539584, 0.0568829993, 0.0880623268, 0.1202795940, 0.2085397440, 0.2984448900, 0.5389145910, 0.7798517890, 1.4195249400, 2.0592109500", \
                        "0.0224691687, 0.0280828886, 0.0330945293, 0.0452539281, 0.0568807257, 0.0880694247, 0.1202750020, 0.2085394600, 0.2984449860, 0.5389142770, 0.7798516140, 1.4195251400, 2.0592111000", \
                        "0.0224742452, 0.0280779267, 0.0330832011, 0.0452396823, 0.0568858743, 0.0880691915, 0.1202786510, 0.2085392450, 0.2984453660, 0.5389137800, 0.7798514510, 1.4195253900, 2.0592110700", \
                        "0.0224778196, 0.0280926639, 0.0330875691, 0.0452638296, 0.0568921479, 0.0880661279, 0.1202824400, 0.2085425300, 0.2984457740, 0.5389145740, 0.7798522550, 1.4195251100, 2.0592110800", \
                        "0.0225158692, 0.0281234555, 0.0331305801, 0.0452820588, 0.0569207645, 0.0880881955, 0.1202960770, 0.2085444030, 0.2984480460, 0.5389134620, 0.7798517900, 1.4195253600, 2.0592109400", \
                        "0.0225292187, 0.0281149633, 0.0331546829, 0.0453091711, 0.0569420388, 0.0881061345, 0.1203018680, 0.2085550250, 0.2984518060, 0.5389158530, 0.7798523970, 1.4195249700, 2.0592107800", \
                        "0.0225825661, 0.0281955590, 0.0332130868, 0.0453541447, 0.0569915770, 0.0881434395, 0.1203359320, 0.2085629500, 0.2984559450, 0.5389167970, 0.7798528460, 1.4195253600, 2.0592110000", \
                        "0.0226402479, 0.0282335408, 0.0332653345, 0.0454184564, 0.0570434215, 0.0881863482, 0.1203640110, 0.2085791650, 0.2984652470, 0.5389175380, 0.7798523210, 1.4195254500, 2.0592118900");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.1159159400, 0.1234454080, 0.1300270940, 0.1446790640, 0.1571330250, 0.1871725360, 0.2159393230, 0.2860598040, 0.3556834410, 0.5359406770, 0.7157800900, 1.1932505900, 1.6707733600", \
                        "0.1184754910, 0.1260122830, 0.1325956370, 0.1472519480, 0.1597086950, 0.1897519640, 0.2185209410, 0.2886365280, 0.3582660460, 0.5385235550, 0.7183593270, 1.1958278400, 1.6733496000", \
                        "0.1211929660, 0.1287271680, 0.1353086350, 0.1499651150, 0.1624236820, 0.1924636340, 0.2212345010, 0.2913492840, 0.3609867920, 0.5412442490, 0.7210791670, 1.1985467500, 1.6760693900", \
                        "0.1277383620, 0.1352685030, 0.1418443300, 0.1564919980, 0.1689484040, 0.1989848040, 0.2277593800, 0.2978748410, 0.3675269560, 0.5477863960, 0.7276216780, 1.2050894800, 1.6826118900", \
                        "0.1345214010, 0.1420383310, 0.1486068200, 0.1632382370, 0.1756885460, 0.2057199440, 0.2344985190, 0.3046206710, 0.3742844180, 0.5545482750, 0.7343850540, 1.2118542600, 1.6893771900", \
                        "0.1506021140, 0.1580929580, 0.1646334510, 0.1792185850, 0.1916500440, 0.2216755850, 0.2504626440, 0.3206055590, 0.3902959810, 0.5705769690, 0.7504212820, 1.2278979600, 1.7054237700", \
                        "0.1670083040, 0.1744575780, 0.1809645420, 0.1955026620, 0.2079164230, 0.2379476260, 0.2667425080, 0.3369074490, 0.4066259740, 0.5869280230, 0.7667831580, 1.2442716200, 1.7218017900", \
                        "0.2052046010, 0.2125552980, 0.2190015840, 0.2334656380, 0.2458584250, 0.2759275950, 0.3047321330, 0.3749378040, 0.4447285360, 0.6250740040, 0.8049585420, 1.2824785100, 1.7600213000", \
                        "0.2422571120, 0.2497121720, 0.2562015840, 0.2707287860, 0.2831522360, 0.3131926870, 0.3419927700, 0.4122076470, 0.4821715010, 0.6625358050, 0.8424456370, 1.3199944700, 1.7975489600", \
                        "0.3149324360, 0.3233688100, 0.3305688400, 0.3462677530, 0.3593851130, 0.3901496880, 0.4191113900, 0.4894328410, 0.5598156590, 0.7401527120, 0.9200931750, 1.3976801900, 1.8752508700", \
                        "0.3757188310, 0.3851263660, 0.3930272780, 0.4098874250, 0.4236820450, 0.4553541330, 0.4847809040, 0.5563455440, 0.6264484100, 0.8067121480, 0.9866535040, 1.4642487400, 1.9418244000", \
                        "0.4912248570, 0.5026660130, 0.5121380010, 0.5317037700, 0.5470349330, 0.5807484060, 0.6108483490, 0.6845260250, 0.7546230230, 0.9351282870, 1.1150322500, 1.5926009700, 2.0701708700", \
                        "0.5873048900, 0.6004276390, 0.6112691440, 0.6333927110, 0.6502710480, 0.6860412410, 0.7166206060, 0.7923719880, 0.8622489870, 1.0425841400, 1.2227731600, 1.7003717700, 2.1779268300");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0236387360, 0.0291272274, 0.0340443026, 0.0466574580, 0.0596761779, 0.0935413178, 0.1258608460, 0.2147297770, 0.3041003810, 0.5416547870, 0.7795422630, 1.4187388700, 2.0584223100", \
                        "0.0236561570, 0.0291237197, 0.0340442201, 0.0466679013, 0.0596843307, 0.0935419163, 0.1258582110, 0.2147291940, 0.3040990860, 0.5416520860, 0.7795424330, 1.4187389900, 2.0584222400", \
                        "0.0236437676, 0.0291428452, 0.0340412987, 0.0466609387, 0.0596831959, 0.0935438698, 0.1258581740, 0.2147289950, 0.3041001300, 0.5416526960, 0.7795424580, 1.4187389800, 2.0584222500", \
                        "0.0236475410, 0.0291425947, 0.0340442876, 0.0466710168, 0.0596887278, 0.0935444203, 0.1258587940, 0.2147294040, 0.3041008980, 0.5416553640, 0.7795430510, 1.4187387300, 2.0584221800", \
                        "0.0236469806, 0.0291365966, 0.0340442621, 0.0466699022, 0.0596887556, 0.0935455346, 0.1258555160, 0.2147292180, 0.3041017320, 0.5416580220, 0.7795431250, 1.4187389700, 2.0584223400", \
                        "0.0236135222, 0.0291235451, 0.0340479283, 0.0466850664, 0.0597052321, 0.0935436380, 0.1258525820, 0.2147265970, 0.3040964390, 0.5416489180, 0.7795418510, 1.4187388300, 2.0584223000", \
                        "0.0235853435, 0.0290984423, 0.0340344789, 0.0467000949, 0.0597256118, 0.0935372849, 0.1258339420, 0.2147189850, 0.3040890180, 0.5416264940, 0.7795375830, 1.4187388200, 2.0584223500", \
                        "0.0235722289, 0.0291061589, 0.0341104060, 0.0467636881, 0.0597683198, 0.0935223154, 0.1257768460, 0.2146893750, 0.3040443950, 0.5415118790, 0.7795156350, 1.4187388000, 2.0584223500", \
                        "0.0247105316, 0.0300555650, 0.0348459138, 0.0472636449, 0.0601465112, 0.0936567803, 0.1258072340, 0.2146670900, 0.3039846170, 0.5413247550, 0.7794820690, 1.4187387900, 2.0584222600", \
                        "0.0295082957, 0.0348551496, 0.0395791246, 0.0515004761, 0.0641239749, 0.0962645244, 0.1273539760, 0.2151763680, 0.3040045020, 0.5408706460, 0.7794101620, 1.4187383900, 2.0584223200", \
                        "0.0340411462, 0.0395162851, 0.0441329474, 0.0557167775, 0.0682120107, 0.0995426828, 0.1298558060, 0.2167780810, 0.3048977360, 0.5406067930, 0.7793658570, 1.4187379900, 2.0584222400", \
                        "0.0432473206, 0.0493562737, 0.0541444346, 0.0651490907, 0.0773829487, 0.1062949870, 0.1348255640, 0.2202375500, 0.3072162170, 0.5411371570, 0.7797341570, 1.4187399300, 2.0584222900", \
                        "0.0509757283, 0.0578590317, 0.0629848220, 0.0740310435, 0.0861463716, 0.1126348080, 0.1407568500, 0.2232473040, 0.3087966100, 0.5414562500, 0.7801158170, 1.4191425400, 2.0584925000");
                }
            }
        }
    }
}
