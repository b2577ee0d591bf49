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
                rise_constraint ("kerf_constraint_9_9") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0653696019, 0.0774932785, 0.0888992942, 0.1078772420, 0.1155348290, 0.1199477350, 0.1232722600, 0.1223117760, 0.1127696410", \
                        "0.0538429727, 0.0663251733, 0.0791254938, 0.0964569605, 0.1035585080, 0.1076439350, 0.1106364660, 0.1095119490, 0.0995946286", \
                        "0.0581701076, 0.0682445976, 0.0782284674, 0.0923790907, 0.0979341027, 0.1009087710, 0.1019132250, 0.0992141861, 0.0873400777", \
                        "0.0765508000, 0.0821288000, 0.0887715122, 0.0978152175, 0.1000870410, 0.1014091800, 0.0999657360, 0.0949826669, 0.0780145125", \
                        "0.0854439000, 0.0891533000, 0.0948440215, 0.1023980920, 0.1036001000, 0.1038902980, 0.1021157910, 0.0966599567, 0.0787752270", \
                        "0.0913678000, 0.0936333000, 0.0988256000, 0.1055174000, 0.1059243000, 0.1057798000, 0.1037328310, 0.0983773079, 0.0803367137", \
                        "0.0960758000, 0.0977956000, 0.1019953000, 0.1081871000, 0.1073877860, 0.1066572600, 0.1044231000, 0.0990486000, 0.0819257779", \
                        "0.0961664000, 0.0964304148, 0.1000715000, 0.1074448000, 0.1062857000, 0.1046311000, 0.1025000000, 0.0972293000, 0.0808068000", \
                        "0.0870385725, 0.0863995000, 0.0888413000, 0.0975122529, 0.0980125271, 0.0955516000, 0.0934856000, 0.0887149000, 0.0742210151");
                }
                fall_constraint ("kerf_constraint_9_9") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.1059967960, 0.1234170590, 0.1455732480, 0.1970438520, 0.2304755510, 0.2594708790, 0.3094654990, 0.3529302020, 0.4290752350", \
                        "0.0944934679, 0.1119743660, 0.1342019300, 0.1859986840, 0.2196150850, 0.2487424240, 0.2988237050, 0.3422086630, 0.4180152380", \
                        "0.0949526556, 0.1123024060, 0.1344444800, 0.1850192070, 0.2178827160, 0.2463805860, 0.2955753430, 0.3384046380, 0.4134835600", \
                        "0.1099121610, 0.1271430320, 0.1485712280, 0.1967826660, 0.2279840030, 0.2552460470, 0.3026238310, 0.3440217170, 0.4170195380", \
                        "0.1177711450, 0.1348720550, 0.1558919040, 0.2032116690, 0.2338954730, 0.2605699000, 0.3071560820, 0.3479348870, 0.4204612000", \
                        "0.1230542000, 0.1397956640, 0.1608851530, 0.2073619960, 0.2375269000, 0.2640499160, 0.3101418000, 0.3504215610, 0.4223997790", \
                        "0.1276684850, 0.1443761910, 0.1648947000, 0.2106070000, 0.2401874820, 0.2661777000, 0.3117133000, 0.3518311350, 0.4231206510", \
                        "0.1268247000, 0.1433949000, 0.1635107700, 0.2094274000, 0.2384819390, 0.2649615000, 0.3095792700, 0.3492106000, 0.4206026000", \
                        "0.1168052000, 0.1335306000, 0.1530729000, 0.1982394000, 0.2276055000, 0.2529486000, 0.2973340000, 0.3374996000, 0.4080897000");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                rise_constraint ("kerf_constraint_9_9") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0535743185, -0.0657863546, -0.0784259997, -0.0972036839, -0.1050360120, -0.1094731820, -0.1123052320, -0.1103984750, -0.0985860152", \
                        "-0.0480000210, -0.0603859803, -0.0728475042, -0.0894462072, -0.0964222958, -0.1002429700, -0.1022719880, -0.0998954903, -0.0875690892", \
                        "-0.0559369722, -0.0656553913, -0.0751999431, -0.0884339825, -0.0937113082, -0.0965080707, -0.0969212537, -0.0933927051, -0.0794929309", \
                        "-0.0751124307, -0.0805379926, -0.0872229173, -0.0958582714, -0.0985421212, -0.0995905615, -0.0983025362, -0.0930546081, -0.0756759807", \
                        "-0.0842738486, -0.0876964000, -0.0938751000, -0.1009483430, -0.1018846210, -0.1028327120, -0.1010734000, -0.0954833533, -0.0774850681", \
                        "-0.0901253000, -0.0928419788, -0.0978061778, -0.1044134000, -0.1045279230, -0.1046966590, -0.1026012000, -0.0974510868, -0.0791081000", \
                        "-0.0952050000, -0.0965913000, -0.1007723790, -0.1075493100, -0.1065906000, -0.1055524000, -0.1038540310, -0.0984145553, -0.0812897000", \
                        "-0.0951302000, -0.0959587981, -0.0995582000, -0.1065993460, -0.1053467000, -0.1042567000, -0.1020587240, -0.0963212000, -0.0801175000", \
                        "-0.0859992000, -0.0852264000, -0.0885248000, -0.0972661000, -0.0978202000, -0.0951627000, -0.0927017000, -0.0883858220, -0.0731975000");
                }
                fall_constraint ("kerf_constraint_9_9") {
                    index_1("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.1000000000, 0.2500000000, 0.3750000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0943956127, -0.1118357310, -0.1340182800, -0.1856752120, -0.2192374950, -0.2483381590, -0.2984144160, -0.3418820060, -0.4179323880", \
                        "-0.0879116440, -0.1053384270, -0.1275335190, -0.1792794470, -0.2127981610, -0.2418149040, -0.2916860250, -0.3348962500, -0.4105335500", \
                        "-0.0922964561, -0.1096316760, -0.1317539590, -0.1821499220, -0.2147811840, -0.2431071910, -0.2919901190, -0.3345820010, -0.4093414960", \
                        "-0.1083067000, -0.1255310080, -0.1471402000, -0.1951385020, -0.2265707560, -0.2537023590, -0.3008967800, -0.3421625060, -0.4152436600", \
                        "-0.1166190000, -0.1335740820, -0.1547945000, -0.2022750000, -0.2326111400, -0.2592218000, -0.3061046750, -0.3468878000, -0.4192513060", \
                        "-0.1220192000, -0.1388101020, -0.1597391000, -0.2065560080, -0.2363344000, -0.2628562450, -0.3092377000, -0.3497243530, -0.4216101740", \
                        "-0.1265218100, -0.1432371090, -0.1636608000, -0.2099422000, -0.2395177000, -0.2655290000, -0.3107728190, -0.3511633390, -0.4225312210", \
                        "-0.1261290000, -0.1430798000, -0.1630171000, -0.2084073740, -0.2381712170, -0.2636393000, -0.3088596000, -0.3488491000, -0.4198834500", \
                        "-0.1161136000, -0.1325644000, -0.1525865000, -0.1972786000, -0.2267363590, -0.2517087000, -0.2968377000, -0.3363272000, -0.4071424000");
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
