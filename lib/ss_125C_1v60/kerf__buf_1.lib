library ("kerf_sky130__ss_125C_1v60__kerf__buf_1") {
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
            capacitance : 0.0015175139;
            direction : input;
            fall_capacitance : 0.0015173104;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015177174;
        }
        pin ("Y") {
            direction : output;
            function : "A";
            max_capacitance : 0.0900422444;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0560566847, 0.0621518392, 0.0677737623, 0.0816871095, 0.0949783363, 0.1294339860, 0.1635579600, 0.2538395250, 0.3440301990, 0.5833701180, 0.8226925270, 1.4579301000, 2.0931702500", \
                        "0.0584216378, 0.0645003842, 0.0701146385, 0.0840249482, 0.0973321895, 0.1318090640, 0.1659409710, 0.2562236390, 0.3464128060, 0.5857467040, 0.8250662710, 1.4603002300, 2.0955389200", \
                        "0.0608895694, 0.0669524352, 0.0725564522, 0.0864524755, 0.0997662552, 0.1342646840, 0.1684122060, 0.2587065230, 0.3488990900, 0.5882310350, 0.8275495790, 1.4627821400, 2.0980209100", \
                        "0.0668237211, 0.0728294546, 0.0783915622, 0.0922519461, 0.1055739170, 0.1401348020, 0.1743238760, 0.2646705990, 0.3548790760, 0.5942267820, 0.8335492880, 1.4687846800, 2.1040233200", \
                        "0.0729323113, 0.0788830016, 0.0844170158, 0.0982548306, 0.1115867080, 0.1462041600, 0.1804370590, 0.2708428840, 0.3610765220, 0.6004477200, 0.8397783140, 1.4750207600, 2.1102615200", \
                        "0.0866814009, 0.0926049906, 0.0981151310, 0.1119344270, 0.1252780500, 0.1599667480, 0.1942677890, 0.2847790750, 0.3750632490, 0.6144869360, 0.8538367410, 1.4890971000, 2.1243444900", \
                        "0.0984426531, 0.1045506560, 0.1101652090, 0.1240323270, 0.1373788640, 0.1720870790, 0.2064201300, 0.2969980360, 0.3873182290, 0.6267843410, 0.8661506740, 1.5014277100, 2.1366809100", \
                        "0.1202130260, 0.1265419270, 0.1323094450, 0.1464827380, 0.1600281620, 0.1949824700, 0.2293293720, 0.3199660480, 0.4103335140, 0.6498636420, 0.8892582180, 1.5245640900, 2.1598283500", \
                        "0.1377515790, 0.1443503960, 0.1502741390, 0.1646232020, 0.1781989520, 0.2132808500, 0.2479158820, 0.3385740250, 0.4289573010, 0.6685199430, 0.9079317600, 1.5432573400, 2.1785291400", \
                        "0.1692461050, 0.1765704880, 0.1829253250, 0.1978214160, 0.2115663160, 0.2466476140, 0.2812333580, 0.3724335100, 0.4629648210, 0.7025359120, 0.9419615280, 1.5773079900, 2.2125892300", \
                        "0.1933022410, 0.2014826580, 0.2083524970, 0.2239295000, 0.2379397680, 0.2731338590, 0.3076747520, 0.3987801340, 0.4895603490, 0.7293669920, 0.9687848140, 1.6041297000, 2.2394121600", \
                        "0.2335937840, 0.2436707620, 0.2519078420, 0.2694792370, 0.2843548550, 0.3201667240, 0.3547061380, 0.4456620440, 0.5363461700, 0.7765682790, 1.0162671300, 1.6515608400, 2.2868272200", \
                        "0.2620646070, 0.2737530090, 0.2832561310, 0.3030900110, 0.3191266600, 0.3559750760, 0.3906718560, 0.4815724370, 0.5722023250, 0.8123165950, 1.0521652200, 1.6877632500, 2.3229971700");
                }
                rise_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0186195221, 0.0251041230, 0.0316654674, 0.0494283466, 0.0673996956, 0.1154673700, 0.1636606580, 0.2916298150, 0.4195936760, 0.7592418980, 1.0988829200, 2.0004056200, 2.9019317900", \
                        "0.0186187580, 0.0251038040, 0.0316619462, 0.0494193641, 0.0674065827, 0.1154673970, 0.1636618680, 0.2916296240, 0.4195928370, 0.7592402450, 1.0988811200, 2.0004045800, 2.9019309300", \
                        "0.0186236235, 0.0251128488, 0.0316876617, 0.0494245843, 0.0674105562, 0.1154731480, 0.1636609030, 0.2916301660, 0.4195932980, 0.7592423250, 1.0988835600, 2.0004059100, 2.9019318000", \
                        "0.0186403333, 0.0251349369, 0.0317057939, 0.0494440546, 0.0674141680, 0.1154704250, 0.1636604050, 0.2916293730, 0.4195936440, 0.7592428020, 1.0988840500, 2.0004059300, 2.9019318300", \
                        "0.0186480731, 0.0251691966, 0.0317385399, 0.0494626353, 0.0674200670, 0.1154694890, 0.1636613160, 0.2916300360, 0.4195944310, 0.7592427670, 1.0988840700, 2.0004060400, 2.9019318000", \
                        "0.0190085605, 0.0253864871, 0.0318858147, 0.0495339190, 0.0674628487, 0.1154810730, 0.1636602070, 0.2916305780, 0.4195950490, 0.7592424420, 1.0988838800, 2.0004060700, 2.9019316900", \
                        "0.0199638231, 0.0262419588, 0.0326026078, 0.0499123359, 0.0676348849, 0.1155116250, 0.1636700570, 0.2916309860, 0.4195949230, 0.7592424340, 1.0988842000, 2.0004058400, 2.9019318900", \
                        "0.0215448866, 0.0277178932, 0.0339984498, 0.0512150225, 0.0687452035, 0.1161276140, 0.1640035060, 0.2916390220, 0.4195949200, 0.7592426900, 1.0988836300, 2.0004061200, 2.9019317800", \
                        "0.0232489352, 0.0292046491, 0.0352928062, 0.0520512807, 0.0694392698, 0.1167860830, 0.1645511130, 0.2919961470, 0.4196243530, 0.7592424720, 1.0988843000, 2.0004058400, 2.9019318900", \
                        "0.0274223972, 0.0329627139, 0.0386085068, 0.0543836393, 0.0711094759, 0.1176482170, 0.1653908200, 0.2928148610, 0.4204208310, 0.7594141600, 1.0988840800, 2.0004060500, 2.9019318700", \
                        "0.0315498002, 0.0368828043, 0.0421881331, 0.0570969206, 0.0731206430, 0.1186129430, 0.1658862050, 0.2934033380, 0.4209951070, 0.7599841460, 1.0991616900, 2.0004059200, 2.9019318700", \
                        "0.0400217572, 0.0456246731, 0.0507357538, 0.0642075480, 0.0787332299, 0.1216166440, 0.1676218950, 0.2939638720, 0.4216979510, 0.7608994440, 1.1000616800, 2.0007448500, 2.9019317600", \
                        "0.0472624376, 0.0534453348, 0.0587785013, 0.0717465646, 0.0852107340, 0.1255261190, 0.1700523930, 0.2948898440, 0.4222120910, 0.7615605000, 1.1007217400, 2.0013644400, 2.9023206100");
                }
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0634121420, 0.0689325734, 0.0738424569, 0.0853835275, 0.0959135061, 0.1223385570, 0.1481460450, 0.2161458310, 0.2839915140, 0.4635143800, 0.6411055170, 1.0997387200, 1.5445251400", \
                        "0.0660980029, 0.0716100953, 0.0765213702, 0.0880645431, 0.0985983049, 0.1250341030, 0.1508444340, 0.2188429170, 0.2866900770, 0.4662263450, 0.6438713870, 1.1027309600, 1.5477335800", \
                        "0.0689069047, 0.0744064805, 0.0793108082, 0.0908516148, 0.1013921150, 0.1278374770, 0.1536521380, 0.2216561790, 0.2895027830, 0.4690559930, 0.6467513480, 1.1058347300, 1.5510503100", \
                        "0.0756332234, 0.0810999655, 0.0859834658, 0.0975127908, 0.1080622800, 0.1345394460, 0.1603720960, 0.2283976470, 0.2962527250, 0.4758463100, 0.6536568620, 1.1132398000, 1.5589343000", \
                        "0.0825281072, 0.0879610048, 0.0928252275, 0.1043442850, 0.1149067060, 0.1414193250, 0.1672767360, 0.2353331070, 0.3032021360, 0.4828381370, 0.6607580760, 1.1208180100, 1.5669753800", \
                        "0.0986274950, 0.1040098430, 0.1088509440, 0.1203735010, 0.1309694790, 0.1575699620, 0.1834848160, 0.2516214280, 0.3195268900, 0.4992589280, 0.6774098700, 1.1385024800, 1.5856804600", \
                        "0.1141371870, 0.1195391820, 0.1243974290, 0.1359646630, 0.1465980060, 0.1732753010, 0.1992392990, 0.2674419500, 0.3353807970, 0.5151966230, 0.6935529870, 1.1556143400, 1.6037831100", \
                        "0.1439771390, 0.1497389250, 0.1548887680, 0.1670444300, 0.1780664230, 0.2050334270, 0.2310661900, 0.2993434830, 0.3673247890, 0.5472751830, 0.7260223010, 1.1901236600, 1.6404963500", \
                        "0.1687021870, 0.1746995250, 0.1800188250, 0.1924766860, 0.2037194280, 0.2313950920, 0.2578176070, 0.3261547780, 0.3941415200, 0.5741634910, 0.7532075400, 1.2191045300, 1.6715760500", \
                        "0.2148107040, 0.2214905710, 0.2272318950, 0.2403735200, 0.2520304620, 0.2801891920, 0.3068918400, 0.3762627970, 0.4445937210, 0.6246337380, 0.8041045820, 1.2733281500, 1.7302047300", \
                        "0.2518152160, 0.2592516290, 0.2655003970, 0.2793741000, 0.2914374000, 0.3201324180, 0.3470015010, 0.4163273340, 0.4850389860, 0.6657569530, 0.8454220020, 1.3170410800, 1.7777004300", \
                        "0.3187826390, 0.3277555320, 0.3351827210, 0.3510314000, 0.3641135730, 0.3940947000, 0.4214719310, 0.4909557930, 0.5595027140, 0.7408026750, 0.9216263140, 1.3964014200, 1.8635895000", \
                        "0.3717569810, 0.3819544320, 0.3903745250, 0.4081601210, 0.4224295380, 0.4538237670, 0.4817877430, 0.5516445540, 0.6201157630, 0.8011714490, 0.9819341590, 1.4593309300, 1.9306168400");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0156642800, 0.0203971453, 0.0250231845, 0.0372734759, 0.0496120550, 0.0829038760, 0.1166808180, 0.2071307180, 0.2978677330, 0.5388503480, 0.7798442850, 1.4195257900, 2.0592114900", \
                        "0.0156663272, 0.0203967273, 0.0250347254, 0.0372674201, 0.0495972062, 0.0829026434, 0.1166777730, 0.2071309650, 0.2978678680, 0.5388501270, 0.7798438750, 1.4195257900, 2.0592112300", \
                        "0.0156385055, 0.0204087059, 0.0250472874, 0.0372793776, 0.0496152024, 0.0828996201, 0.1166800810, 0.2071308480, 0.2978682760, 0.5388514860, 0.7798440910, 1.4195256500, 2.0592114800", \
                        "0.0156817333, 0.0204340487, 0.0250594657, 0.0372970676, 0.0496160601, 0.0829090523, 0.1166821810, 0.2071310780, 0.2978682510, 0.5388512060, 0.7798443280, 1.4195254500, 2.0592113600", \
                        "0.0157054637, 0.0204618867, 0.0251036994, 0.0373173176, 0.0496413124, 0.0829072307, 0.1166848720, 0.2071313310, 0.2978665020, 0.5388501310, 0.7798444880, 1.4195257800, 2.0592115000", \
                        "0.0158012645, 0.0205738469, 0.0251988357, 0.0374007679, 0.0497003079, 0.0829315568, 0.1166931830, 0.2071315700, 0.2978673410, 0.5388513540, 0.7798437060, 1.4195257800, 2.0592112200", \
                        "0.0162417673, 0.0209560612, 0.0255314583, 0.0376111216, 0.0498477190, 0.0829920027, 0.1167172480, 0.2071346610, 0.2978675690, 0.5388506240, 0.7798443630, 1.4195256400, 2.0592113300", \
                        "0.0182361280, 0.0230298852, 0.0276333916, 0.0396255969, 0.0515016516, 0.0838835391, 0.1171247880, 0.2071906670, 0.2978762310, 0.5388516300, 0.7798442800, 1.4195257600, 2.0592111600", \
                        "0.0199800467, 0.0246439201, 0.0291980879, 0.0411448697, 0.0531565675, 0.0855182688, 0.1184517780, 0.2077116650, 0.2979612740, 0.5388521900, 0.7798438170, 1.4195257900, 2.0592113000", \
                        "0.0241620441, 0.0285765075, 0.0328849849, 0.0443279248, 0.0559316957, 0.0877506651, 0.1206847630, 0.2096698840, 0.2995131870, 0.5392462860, 0.7798477620, 1.4195257900, 2.0592111300", \
                        "0.0281838301, 0.0325665983, 0.0367036717, 0.0476007253, 0.0587946012, 0.0897705693, 0.1220687700, 0.2109478310, 0.3008387130, 0.5404360360, 0.7805761850, 1.4195257600, 2.0592111100", \
                        "0.0361211858, 0.0409431059, 0.0451147447, 0.0553460186, 0.0656462383, 0.0947354664, 0.1257325190, 0.2125592390, 0.3021175950, 0.5423657170, 0.7824669930, 1.4205886800, 2.0592319000", \
                        "0.0426827311, 0.0480285311, 0.0525074339, 0.0627663416, 0.0725594663, 0.1000290430, 0.1297470780, 0.2146139000, 0.3032011980, 0.5430400500, 0.7837956220, 1.4218941700, 2.0605097000");
                }
            }
        }
    }
}
