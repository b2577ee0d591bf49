library ("kerf_sky130__ss_125C_1v60__kerf__inv_1") {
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
    cell ("kerf__inv_1") {
        area : 3.7536000000;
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
            capacitance : 0.0015176473;
            direction : input;
            fall_capacitance : 0.0015174347;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015178600;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 0.0888182998;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0225859141, 0.0280708171, 0.0332897727, 0.0466166703, 0.0596569472, 0.0938993294, 0.1279768900, 0.2182502760, 0.3084559640, 0.5478164670, 0.7871100080, 1.4214778200, 2.0542489700", \
                        "0.0252651968, 0.0307179000, 0.0359646431, 0.0493957129, 0.0625125913, 0.0968580187, 0.1309856590, 0.2213155280, 0.3115412260, 0.5509254620, 0.7902273220, 1.4246152400, 2.0574093200", \
                        "0.0281356843, 0.0335347238, 0.0387668049, 0.0522427434, 0.0654090884, 0.0998363467, 0.1340057340, 0.2243848980, 0.3146330390, 0.5540385190, 0.7933513340, 1.4277579700, 2.0605735800", \
                        "0.0351010780, 0.0403647027, 0.0455386636, 0.0589963773, 0.0722086128, 0.1067592910, 0.1410059950, 0.2314858660, 0.3217776690, 0.5612324620, 0.8005666060, 1.4350144000, 2.0678696800", \
                        "0.0418628636, 0.0474260156, 0.0525310664, 0.0659205812, 0.0791306256, 0.1137375810, 0.1480356140, 0.2385941180, 0.3289250130, 0.5684241700, 0.8077787360, 1.4422681400, 2.0751683700", \
                        "0.0541004178, 0.0619317292, 0.0684086841, 0.0822282226, 0.0953723538, 0.1299807450, 0.1643344120, 0.2550143560, 0.3454164450, 0.5850048040, 0.8244016420, 1.4589821600, 2.0919848800", \
                        "0.0641633622, 0.0737967476, 0.0817402941, 0.0984720912, 0.1118410200, 0.1463819160, 0.1807396850, 0.2714820940, 0.3619337380, 0.6015937540, 0.8410280040, 1.4756930200, 2.1087945500", \
                        "0.0827554441, 0.0960316669, 0.1069359920, 0.1297361440, 0.1476344770, 0.1845367090, 0.2188341840, 0.3095876710, 0.4000958900, 0.6398676550, 0.8793709780, 1.5142079400, 2.1475236800", \
                        "0.0976218777, 0.1140372850, 0.1275258310, 0.1556558740, 0.1776457000, 0.2220840350, 0.2571597460, 0.3478485940, 0.4383610900, 0.6781884610, 0.9177388790, 1.5527196000, 2.1862316200", \
                        "0.1244762880, 0.1469515700, 0.1654875320, 0.2041844800, 0.2343625950, 0.2949155700, 0.3411192460, 0.4363965000, 0.5268427820, 0.7666654450, 1.0062656400, 1.6414860500, 2.2753869100", \
                        "0.1456968700, 0.1731147320, 0.1958543030, 0.2435321930, 0.2807789040, 0.3554047690, 0.4120994490, 0.5245676270, 0.6155706510, 0.8553071170, 1.0948995100, 1.7302588500, 2.3644699800", \
                        "0.1842804020, 0.2205777970, 0.2510417020, 0.3156682050, 0.3665839530, 0.4689448110, 0.5465878430, 0.6994693760, 0.8147950790, 1.0600382800, 1.2995224600, 1.9349521400, 2.5696393000", \
                        "0.2153501620, 0.2585092460, 0.2950301680, 0.3732688650, 0.4354592780, 0.5612876950, 0.6569858520, 0.8451404190, 0.9863947250, 1.2650066100, 1.5044463800, 2.1397709500, 2.7746923900");
                }
                rise_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0159951070, 0.0228679832, 0.0296974706, 0.0478682960, 0.0660434209, 0.1142496890, 0.1624566360, 0.2904117690, 0.4183663810, 0.7580037050, 1.0976407800, 1.9991583200, 2.9006824900", \
                        "0.0160282092, 0.0228761931, 0.0297010423, 0.0478809105, 0.0660435974, 0.1142504620, 0.1624572860, 0.2904117030, 0.4183661460, 0.7580034120, 1.0976407300, 1.9991584100, 2.9006823900", \
                        "0.0159972372, 0.0228480571, 0.0297218626, 0.0478823955, 0.0660359882, 0.1142500600, 0.1624544390, 0.2904096910, 0.4183660020, 0.7580032960, 1.0976405400, 1.9991584200, 2.9006825700", \
                        "0.0171331480, 0.0231228888, 0.0297069925, 0.0478737370, 0.0660398243, 0.1142510520, 0.1624561010, 0.2904114850, 0.4183647940, 0.7580034150, 1.0976408000, 1.9991582700, 2.9006824800", \
                        "0.0198851890, 0.0249934694, 0.0307802242, 0.0478707201, 0.0660365367, 0.1142501310, 0.1624569260, 0.2904119700, 0.4183661480, 0.7580034350, 1.0976406500, 1.9991584300, 2.9006825500", \
                        "0.0275684249, 0.0321484127, 0.0365472732, 0.0508216928, 0.0670367043, 0.1142470450, 0.1624570000, 0.2904110210, 0.4183660000, 0.7580030850, 1.0976406200, 1.9991584200, 2.9006824300", \
                        "0.0337012724, 0.0396590533, 0.0446292394, 0.0565599567, 0.0709582246, 0.1147503130, 0.1624532740, 0.2904113080, 0.4183662010, 0.7580030200, 1.0976405900, 1.9991584200, 2.9006825000", \
                        "0.0467018338, 0.0542828517, 0.0606491498, 0.0744968872, 0.0858995277, 0.1227331140, 0.1653829250, 0.2904107630, 0.4183663960, 0.7580036700, 1.0976406100, 1.9991583000, 2.9006823000", \
                        "0.0583289887, 0.0674867124, 0.0750349211, 0.0912004082, 0.1044381870, 0.1363750610, 0.1745126370, 0.2913784080, 0.4183656070, 0.7580036860, 1.0976404000, 1.9991583400, 2.9006825700", \
                        "0.0815017656, 0.0940797391, 0.1042739060, 0.1254951950, 0.1423364850, 0.1778227660, 0.2084674000, 0.3081440650, 0.4233317800, 0.7580037100, 1.0976401700, 1.9991584100, 2.9006824800", \
                        "0.1012839260, 0.1170226520, 0.1297151290, 0.1557547550, 0.1760383960, 0.2177649440, 0.2511926530, 0.3377455040, 0.4418816780, 0.7586043160, 1.0976407700, 1.9991582100, 2.9006824700", \
                        "0.1395985750, 0.1615664260, 0.1794092180, 0.2158226110, 0.2436197770, 0.2989642820, 0.3417335460, 0.4308110070, 0.5146136980, 0.7893102520, 1.1032369900, 1.9991580600, 2.9006824700", \
                        "0.1723251210, 0.1992895240, 0.2214763320, 0.2671228600, 0.3019247800, 0.3702021030, 0.4218224630, 0.5265381790, 0.6101114120, 0.8502041680, 1.1372521800, 1.9991584300, 2.9006824800");
                }
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0190800549, 0.0232549107, 0.0272095594, 0.0372733832, 0.0470975254, 0.0728639227, 0.0984892613, 0.1663598510, 0.2341742480, 0.4141220230, 0.5940476390, 1.0716124700, 1.5491725100", \
                        "0.0213836954, 0.0255917512, 0.0296042777, 0.0397890498, 0.0496855691, 0.0755369310, 0.1012028340, 0.1691185850, 0.2369500860, 0.4169146030, 0.5968466230, 1.0744178300, 1.5519803000", \
                        "0.0238614087, 0.0280582250, 0.0320987876, 0.0423574165, 0.0523070348, 0.0782359323, 0.1039349610, 0.1718879890, 0.2397349660, 0.4197158650, 0.5996542730, 1.0772320500, 1.5547969300", \
                        "0.0297188944, 0.0340842246, 0.0380916609, 0.0484035771, 0.0584281600, 0.0844827253, 0.1102506030, 0.1782838880, 0.2461645980, 0.4261810470, 0.6061334710, 1.0837252700, 1.5612955900", \
                        "0.0344793425, 0.0398289783, 0.0443223377, 0.0545975975, 0.0646397861, 0.0907683452, 0.1165865770, 0.1846855080, 0.2525961970, 0.4326449730, 0.6126101580, 1.0902152700, 1.5677906500", \
                        "0.0431947101, 0.0502614951, 0.0562089869, 0.0689411790, 0.0792378787, 0.1053962150, 0.1312731050, 0.1994759470, 0.2674395580, 0.4475504140, 0.6275415390, 1.1051740500, 1.5827601100", \
                        "0.0501083644, 0.0586332844, 0.0657978867, 0.0811495834, 0.0934555955, 0.1201874640, 0.1460652080, 0.2143138180, 0.2823115330, 0.4624684150, 0.6424802770, 1.1201355600, 1.5977307400", \
                        "0.0623691570, 0.0737367168, 0.0832770107, 0.1036709680, 0.1199964470, 0.1537322440, 0.1805012180, 0.2486878910, 0.3167016790, 0.4969074550, 0.6769481530, 1.1546388100, 1.6322491300", \
                        "0.0716590167, 0.0854575943, 0.0970211603, 0.1216993340, 0.1414229940, 0.1820947760, 0.2139209700, 0.2832777780, 0.3512346850, 0.5314177740, 0.7114623650, 1.1891654400, 1.6667829000", \
                        "0.0870800422, 0.1056075940, 0.1211128370, 0.1541422340, 0.1804692310, 0.2345725570, 0.2767411510, 0.3624548110, 0.4313228930, 0.6112258650, 0.7911925860, 1.2688410300, 1.7464451900", \
                        "0.0977786857, 0.1202844320, 0.1391210800, 0.1792282690, 0.2111684190, 0.2766802280, 0.3276149660, 0.4308047730, 0.5107533230, 0.6913740960, 0.8711552570, 1.3486403800, 1.8261912200", \
                        "0.1133281910, 0.1433342970, 0.1685082490, 0.2222029940, 0.2649897130, 0.3526393340, 0.4206065190, 0.5577209060, 0.6633950260, 0.8769601780, 1.0562994800, 1.5330389100, 2.0103231100", \
                        "0.1220031110, 0.1580849350, 0.1884457680, 0.2533928520, 0.3052540450, 0.4115849650, 0.4939959300, 0.6599190600, 0.7874361150, 1.0441209800, 1.2424309800, 1.7180484800, 2.1948801300");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0108409980, 0.0156941200, 0.0205635399, 0.0334168955, 0.0463121716, 0.0805073015, 0.1147078520, 0.2054944240, 0.2962839910, 0.5372757090, 0.7782677760, 1.4179480300, 2.0576330100", \
                        "0.0108398798, 0.0156834646, 0.0205559440, 0.0334118956, 0.0463121594, 0.0805033728, 0.1147076510, 0.2054947070, 0.2962845310, 0.5372757210, 0.7782678400, 1.4179481100, 2.0576332100", \
                        "0.0108889482, 0.0157146039, 0.0205524541, 0.0334296707, 0.0463120166, 0.0805073387, 0.1147053360, 0.2054937710, 0.2962839020, 0.5372756420, 0.7782679520, 1.4179479800, 2.0576330500", \
                        "0.0129907605, 0.0168122168, 0.0210766984, 0.0334258581, 0.0463036033, 0.0805059303, 0.1147048090, 0.2054946810, 0.2962840710, 0.5372757070, 0.7782677260, 1.4179481200, 2.0576332400", \
                        "0.0160731843, 0.0194003050, 0.0230952262, 0.0341877647, 0.0463717904, 0.0805046215, 0.1147052190, 0.2054950540, 0.2962824390, 0.5372756520, 0.7782675260, 1.4179481100, 2.0576333100", \
                        "0.0219725390, 0.0264217446, 0.0302448876, 0.0392444626, 0.0496269335, 0.0808842135, 0.1147081700, 0.2054941470, 0.2962845280, 0.5372750890, 0.7782678430, 1.4179477800, 2.0576332500", \
                        "0.0272874602, 0.0325333090, 0.0369770916, 0.0467661393, 0.0556080127, 0.0837919498, 0.1154281760, 0.2054945670, 0.2962821980, 0.5372753780, 0.7782679300, 1.4179479300, 2.0576331000", \
                        "0.0382370399, 0.0450652266, 0.0507670378, 0.0631044046, 0.0732797859, 0.0968820027, 0.1239721030, 0.2065176230, 0.2962836390, 0.5372746630, 0.7782677350, 1.4179477000, 2.0576332700", \
                        "0.0479723609, 0.0562121740, 0.0630194771, 0.0775872139, 0.0894374937, 0.1148568150, 0.1382339470, 0.2131567220, 0.2976207690, 0.5372750290, 0.7782678580, 1.4179478500, 2.0576331700", \
                        "0.0678537581, 0.0788840323, 0.0879161382, 0.1069302540, 0.1221452970, 0.1541281320, 0.1800302130, 0.2425058400, 0.3157911590, 0.5383822110, 0.7782677930, 1.4179477300, 2.0576332600", \
                        "0.0855105985, 0.0989679310, 0.1099349890, 0.1328582280, 0.1510064520, 0.1887129660, 0.2188680820, 0.2830031330, 0.3468866240, 0.5508107240, 0.7793233760, 1.4179478300, 2.0576332200", \
                        "0.1213864590, 0.1396285990, 0.1544696480, 0.1852440180, 0.2093090010, 0.2584692670, 0.2970975530, 0.3776045430, 0.4425697310, 0.6120907820, 0.8133215510, 1.4181209500, 2.0576330400", \
                        "0.1531885780, 0.1754959560, 0.1936880950, 0.2313455290, 0.2606385630, 0.3198864720, 0.3659136580, 0.4606482370, 0.5361419720, 0.6998737060, 0.8777149600, 1.4370406500, 2.0576334900");
                }
            }
        }
    }
}
