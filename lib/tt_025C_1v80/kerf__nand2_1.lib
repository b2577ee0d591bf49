library ("kerf_sky130__tt_025C_1v80__kerf__nand2_1") {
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
    cell ("kerf__nand2_1") {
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
            capacitance : 0.0021747407;
            direction : input;
            fall_capacitance : 0.0021745255;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0021749559;
        }
        pin ("B") {
            capacitance : 0.0021177734;
            direction : input;
            fall_capacitance : 0.0021041646;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0021313821;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            max_capacitance : 0.1178409147;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0225943412, 0.0269754010, 0.0312228783, 0.0419693242, 0.0522683365, 0.0786641026, 0.1045235870, 0.1724645850, 0.2400900860, 0.4192377830, 0.5982396520, 1.0732260300, 1.5481619000", \
                        "0.0250024027, 0.0292283798, 0.0333722774, 0.0440547430, 0.0544019084, 0.0810034283, 0.1070263980, 0.1751848090, 0.2429124830, 0.4221798950, 0.6012314780, 1.0762708200, 1.5512248500", \
                        "0.0277360383, 0.0318377541, 0.0358900806, 0.0464498693, 0.0567732463, 0.0834506894, 0.1095713960, 0.1779013190, 0.2457194960, 0.4250921700, 0.6041910620, 1.0792807700, 1.5542545900", \
                        "0.0345009183, 0.0384176165, 0.0423184107, 0.0526108863, 0.0628079307, 0.0894449883, 0.1156543470, 0.1842374780, 0.2522188010, 0.4318027890, 0.6109977640, 1.0861948000, 1.5612119600", \
                        "0.0409634012, 0.0453195092, 0.0491265108, 0.0592158493, 0.0692880404, 0.0957826266, 0.1219829860, 0.1906756300, 0.2587663200, 0.4385214300, 0.6177999860, 1.0930949100, 1.5681530900", \
                        "0.0530138017, 0.0588042549, 0.0638754404, 0.0751096441, 0.0849560755, 0.1111031290, 0.1371635480, 0.2058493470, 0.2740555750, 0.4540724810, 0.6335062080, 1.1089963400, 1.5841412700", \
                        "0.0632315118, 0.0701981624, 0.0762770514, 0.0897787961, 0.1009856430, 0.1269313480, 0.1528293100, 0.2213643270, 0.2895749460, 0.4697205470, 0.6492629420, 1.1249117800, 1.6001323800", \
                        "0.0830165498, 0.0922734149, 0.1003335110, 0.1181619820, 0.1328346210, 0.1639362650, 0.1897797780, 0.2578846920, 0.3259457250, 0.5061053500, 0.6857696880, 1.1616676200, 1.6370282300", \
                        "0.0998649515, 0.1109981620, 0.1207190520, 0.1422335820, 0.1599065340, 0.1971502170, 0.2268549390, 0.2949792900, 0.3628361100, 0.5428246190, 0.7224960510, 1.1985179500, 1.6739766600", \
                        "0.1334058350, 0.1478540970, 0.1605829120, 0.1889893480, 0.2124274020, 0.2617333820, 0.3007641630, 0.3812057850, 0.4488561160, 0.6282761460, 0.8077617960, 1.2837704700, 1.7593317100", \
                        "0.1632601090, 0.1801732960, 0.1951848010, 0.2289965860, 0.2571130740, 0.3165180900, 0.3635378030, 0.4598972080, 0.5353979300, 0.7144069530, 0.8936054520, 1.3693717900, 1.8449143000", \
                        "0.2257258260, 0.2468024300, 0.2656743090, 0.3087639630, 0.3451522490, 0.4231542800, 0.4853980910, 0.6128928340, 0.7119880460, 0.9141930210, 1.0927345400, 1.5676257500, 2.0428676800", \
                        "0.2836728970, 0.3078674490, 0.3296192880, 0.3796099520, 0.4222156990, 0.5146521870, 0.5891862520, 0.7426982260, 0.8620033860, 1.1037390200, 1.2928144000, 1.7667671400, 2.2415362700");
                }
                rise_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0163898886, 0.0215298599, 0.0266502895, 0.0403062030, 0.0539387787, 0.0901530386, 0.1263575680, 0.2224729110, 0.3185824350, 0.5736950780, 0.8288089180, 1.5059689300, 2.1831344500", \
                        "0.0163706726, 0.0215228784, 0.0266473158, 0.0402934840, 0.0539445670, 0.0901535877, 0.1263615250, 0.2224726000, 0.3185821700, 0.5736961700, 0.8288084620, 1.5059691500, 2.1831344500", \
                        "0.0163820939, 0.0215343866, 0.0266416279, 0.0402976926, 0.0539425902, 0.0901539363, 0.1263585640, 0.2224708200, 0.3185826840, 0.5736957290, 0.8288088980, 1.5059691800, 2.1831345500", \
                        "0.0178172938, 0.0221707910, 0.0268178418, 0.0403070657, 0.0539444716, 0.0901522385, 0.1263601650, 0.2224727710, 0.3185835620, 0.5736950140, 0.8288089590, 1.5059690400, 2.1831343200", \
                        "0.0205905828, 0.0243967637, 0.0285443053, 0.0407051912, 0.0539375493, 0.0901467658, 0.1263626040, 0.2224705310, 0.3185835080, 0.5736960410, 0.8288080310, 1.5059690200, 2.1831345300", \
                        "0.0277946703, 0.0317397905, 0.0349584880, 0.0450302262, 0.0565072490, 0.0902434568, 0.1263615470, 0.2224704330, 0.3185825320, 0.5736956770, 0.8288090020, 1.5059688100, 2.1831343000", \
                        "0.0335265457, 0.0382196873, 0.0423840774, 0.0515919535, 0.0616752528, 0.0925759382, 0.1266791170, 0.2224729130, 0.3185834180, 0.5736960930, 0.8288085300, 1.5059691900, 2.1831342100", \
                        "0.0451132396, 0.0511189618, 0.0563487302, 0.0681766136, 0.0782086657, 0.1037976740, 0.1336918610, 0.2229275470, 0.3185835820, 0.5736951830, 0.8288090180, 1.5059688000, 2.1831342300", \
                        "0.0549727470, 0.0622585436, 0.0685484102, 0.0824476354, 0.0940499213, 0.1195096810, 0.1459358350, 0.2280978310, 0.3191727690, 0.5736954420, 0.8288086900, 1.5059691600, 2.1831345000", \
                        "0.0736684696, 0.0835323096, 0.0920550053, 0.1105963150, 0.1256601100, 0.1576035660, 0.1838644090, 0.2530002010, 0.3336815150, 0.5740098130, 0.8288088780, 1.5059689900, 2.1831344500", \
                        "0.0892285560, 0.1011223760, 0.1115015370, 0.1342119080, 0.1525671320, 0.1906995900, 0.2211707890, 0.2880793260, 0.3601332880, 0.5831021400, 0.8290156350, 1.5059688100, 2.1831345500", \
                        "0.1198324320, 0.1349703170, 0.1484853310, 0.1788213370, 0.2037134530, 0.2551211410, 0.2950834710, 0.3773698890, 0.4441331900, 0.6343503110, 0.8548816000, 1.5059689700, 2.1831345000", \
                        "0.1470713570, 0.1643728690, 0.1800445980, 0.2159280270, 0.2459745390, 0.3088644080, 0.3576705310, 0.4560503880, 0.5334193760, 0.7098762210, 0.9089561710, 1.5178815000, 2.1831344900");
                }
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0128489124, 0.0147015163, 0.0164801387, 0.0210215193, 0.0254535701, 0.0370440142, 0.0485552763, 0.0790060955, 0.1094187530, 0.1901049390, 0.2707754310, 0.4848880390, 0.6989963400", \
                        "0.0149138357, 0.0167674835, 0.0185600067, 0.0231492658, 0.0276130762, 0.0392476790, 0.0507781976, 0.0812586841, 0.1116826090, 0.1923806480, 0.2730556770, 0.4871726670, 0.7012849550", \
                        "0.0167453938, 0.0189113346, 0.0207302224, 0.0253331567, 0.0298132957, 0.0414855374, 0.0530361734, 0.0835368053, 0.1139705050, 0.1946784220, 0.2753575960, 0.4894790290, 0.7035905380", \
                        "0.0196224079, 0.0224274633, 0.0248978819, 0.0304107682, 0.0349989731, 0.0467051204, 0.0582801810, 0.0888178743, 0.1192683080, 0.1999961350, 0.2806831970, 0.4948127710, 0.7089274280", \
                        "0.0216130431, 0.0249714598, 0.0279076542, 0.0344601251, 0.0399280221, 0.0519885165, 0.0635680392, 0.0941221264, 0.1245827420, 0.2053230940, 0.2860159820, 0.5001515140, 0.7142685660", \
                        "0.0244486019, 0.0288175802, 0.0326486675, 0.0412219075, 0.0483397648, 0.0635617113, 0.0758968511, 0.1064232740, 0.1368832120, 0.2176297420, 0.2983266640, 0.5124683400, 0.7265880260", \
                        "0.0258772817, 0.0310957037, 0.0356804456, 0.0459228599, 0.0544207141, 0.0725389597, 0.0871486999, 0.1188214420, 0.1492489470, 0.2299715100, 0.3106618000, 0.5247985020, 0.7389168190", \
                        "0.0263902196, 0.0332413046, 0.0392526746, 0.0526716563, 0.0638044212, 0.0874829624, 0.1064661710, 0.1461281690, 0.1779867090, 0.2585494630, 0.3391839040, 0.5532687610, 0.7673689220", \
                        "0.0247378373, 0.0329329569, 0.0401348240, 0.0562051656, 0.0695323060, 0.0978491080, 0.1205033290, 0.1676188310, 0.2050393470, 0.2872988340, 0.3678256700, 0.5818046140, 0.7958660840", \
                        "0.0167401605, 0.0274685219, 0.0368986438, 0.0579716339, 0.0754584361, 0.1126047770, 0.1422788090, 0.2037174950, 0.2521700680, 0.3524685310, 0.4342751080, 0.6478250820, 0.8617226470", \
                        "0.0055367113, 0.0183372275, 0.0295885609, 0.0547594806, 0.0756729540, 0.1201329280, 0.1556498200, 0.2290785230, 0.2868137710, 0.4056767220, 0.4996255330, 0.7141739430, 0.9278098950", \
                        "-0.0263260301, -0.0097276457, 0.0048975207, 0.0376818895, 0.0649844967, 0.1231705950, 0.1697382780, 0.2660076520, 0.3415223290, 0.4961444100, 0.6173632940, 0.8677888620, 1.0809867700", \
                        "-0.0627146663, -0.0430978620, -0.0257775831, 0.0131516958, 0.0456363460, 0.1150214050, 0.1706602070, 0.2858400140, 0.3761872660, 0.5608036160, 0.7050103110, 1.0011124500, 1.2351289200");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0077739234, 0.0099543536, 0.0121363400, 0.0178990209, 0.0236077563, 0.0388428968, 0.0540500023, 0.0944172945, 0.1347947620, 0.2419517890, 0.3491094020, 0.6335432450, 0.9179790770", \
                        "0.0082488526, 0.0101708526, 0.0121807114, 0.0178618212, 0.0236329874, 0.0388322424, 0.0540410225, 0.0944209961, 0.1347939580, 0.2419512840, 0.3491082770, 0.6335430660, 0.9179788230", \
                        "0.0094949171, 0.0111281077, 0.0129470650, 0.0181421659, 0.0236275544, 0.0388308796, 0.0540464250, 0.0944243390, 0.1347926690, 0.2419519060, 0.3491092140, 0.6335427900, 0.9179784840", \
                        "0.0120427442, 0.0142225824, 0.0160233776, 0.0203189181, 0.0250855424, 0.0390711383, 0.0540411769, 0.0944184474, 0.1347939850, 0.2419518200, 0.3491089700, 0.6335425340, 0.9179785100", \
                        "0.0141881365, 0.0165335514, 0.0186844949, 0.0235950646, 0.0278074454, 0.0405469624, 0.0545576435, 0.0944240811, 0.1347946880, 0.2419518760, 0.3491072520, 0.6335422350, 0.9179787000", \
                        "0.0189827300, 0.0217784423, 0.0242864205, 0.0301367014, 0.0352699155, 0.0467670576, 0.0589062456, 0.0953081727, 0.1347910610, 0.2419495810, 0.3491094420, 0.6335431630, 0.9179792370", \
                        "0.0233588500, 0.0266282115, 0.0295026059, 0.0360833667, 0.0417930728, 0.0547029704, 0.0657803420, 0.0989929320, 0.1360703560, 0.2419509460, 0.3491094310, 0.6335429310, 0.9179787340", \
                        "0.0322951080, 0.0365154380, 0.0401947155, 0.0484305476, 0.0553662099, 0.0706885249, 0.0837005553, 0.1136295560, 0.1459631890, 0.2434456150, 0.3491092990, 0.6335428510, 0.9179791640", \
                        "0.0401567189, 0.0452298683, 0.0496086442, 0.0593461493, 0.0674487274, 0.0850262830, 0.0996807314, 0.1322819820, 0.1615113760, 0.2509957710, 0.3508729910, 0.6335431680, 0.9179789100", \
                        "0.0562480343, 0.0628712659, 0.0686106610, 0.0812877197, 0.0917360027, 0.1140128010, 0.1321395990, 0.1712695730, 0.2040771930, 0.2826756600, 0.3707843860, 0.6348904700, 0.9179787830", \
                        "0.0706765739, 0.0785732914, 0.0854281857, 0.1005536260, 0.1130002050, 0.1393871110, 0.1606290790, 0.2057216000, 0.2427972390, 0.3249225110, 0.4039652430, 0.6483615280, 0.9191892890", \
                        "0.1005823640, 0.1108681860, 0.1198098670, 0.1395728320, 0.1558233210, 0.1901633810, 0.2175903010, 0.2748306520, 0.3207824750, 0.4194102320, 0.5021350140, 0.7134173220, 0.9553744980", \
                        "0.1278468590, 0.1400524770, 0.1507046800, 0.1742914160, 0.1936986120, 0.2346808250, 0.2673419060, 0.3351055290, 0.3889340900, 0.5024679180, 0.5957397980, 0.8053401510, 1.0233833800");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0362713819, 0.0402198101, 0.0440907162, 0.0541554383, 0.0640450602, 0.0899183513, 0.1155641150, 0.1832868970, 0.2508374850, 0.4299206490, 0.6089057670, 1.0838819700, 1.5588137300", \
                        "0.0386371941, 0.0426047762, 0.0465084675, 0.0566362560, 0.0665819621, 0.0925669445, 0.1182809900, 0.1860967650, 0.2536912630, 0.4328242380, 0.6118299120, 1.0868281200, 1.5617688100", \
                        "0.0412648545, 0.0452237625, 0.0491178913, 0.0592694163, 0.0692438002, 0.0952977203, 0.1210631600, 0.1889563990, 0.2565896660, 0.4357702480, 0.6147959490, 1.0898152900, 1.5647640200", \
                        "0.0477686307, 0.0517035837, 0.0555669973, 0.0656942568, 0.0756680750, 0.1017791820, 0.1276096050, 0.1956294580, 0.2633370270, 0.4426122630, 0.6216807500, 1.0967469800, 1.5717152200", \
                        "0.0545798949, 0.0584646673, 0.0623090872, 0.0723807535, 0.0823353799, 0.1084318160, 0.1342828370, 0.2023724600, 0.2701325200, 0.4494847000, 0.6285908010, 1.1037004000, 1.5786866900", \
                        "0.0705007103, 0.0745280374, 0.0783034297, 0.0882627034, 0.0981393200, 0.1241324780, 0.1499549890, 0.2180814400, 0.2859043790, 0.4653784970, 0.6445532410, 1.1197492300, 1.5947729900", \
                        "0.0844628999, 0.0893179760, 0.0938086388, 0.1044363670, 0.1142418040, 0.1401185070, 0.1658780950, 0.2339571370, 0.3017913430, 0.4813274260, 0.6605505030, 1.1358150800, 1.6108716500", \
                        "0.1116861940, 0.1180236520, 0.1238943040, 0.1378104460, 0.1500153510, 0.1774609250, 0.2030687090, 0.2709429480, 0.3387113510, 0.5182540480, 0.6975276930, 1.1728955900, 1.6480098300", \
                        "0.1347691140, 0.1423933270, 0.1494343820, 0.1661435100, 0.1807665320, 0.2133963510, 0.2405896710, 0.3082540640, 0.3759092370, 0.5553545370, 0.7346220780, 1.2100317500, 1.6851827800", \
                        "0.1796774640, 0.1897098920, 0.1990228270, 0.2211246640, 0.2404639750, 0.2834769660, 0.3190515000, 0.3948602930, 0.4622498040, 0.6413267920, 0.8204630430, 1.2958110900, 1.7709823600", \
                        "0.2182544520, 0.2302094800, 0.2413422690, 0.2678645540, 0.2911365320, 0.3429425150, 0.3857311050, 0.4763606730, 0.5490342160, 0.7277203580, 0.9066491890, 1.3817980700, 1.8569217400", \
                        "0.2956348240, 0.3109485370, 0.3252832510, 0.3597123010, 0.3901835430, 0.4585167020, 0.5151656150, 0.6348981880, 0.7300923900, 0.9277653820, 1.1061653400, 1.5806088800, 2.0554581600", \
                        "0.3648264200, 0.3826331390, 0.3993733750, 0.4397961060, 0.4758218430, 0.5572772030, 0.6252621310, 0.7694387870, 0.8839636630, 1.1196312000, 1.3064149300, 1.7800540800, 2.2544950100");
                }
                rise_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0264012827, 0.0316408570, 0.0368250552, 0.0506065810, 0.0643267706, 0.1006992890, 0.1370159060, 0.2333101070, 0.3295424180, 0.5848521410, 0.8400845750, 1.5174347000, 2.1947139900", \
                        "0.0263983447, 0.0316307847, 0.0368390295, 0.0505965798, 0.0643261759, 0.1006992510, 0.1370144530, 0.2333096180, 0.3295432670, 0.5848511120, 0.8400846950, 1.5174349200, 2.1947141500", \
                        "0.0264016480, 0.0316316629, 0.0368365127, 0.0506030146, 0.0643290713, 0.1006941020, 0.1370104590, 0.2333126260, 0.3295431720, 0.5848510540, 0.8400849170, 1.5174348400, 2.1947141700", \
                        "0.0264048776, 0.0316385384, 0.0368232536, 0.0505934641, 0.0643278010, 0.1006970180, 0.1370159340, 0.2333126130, 0.3295433000, 0.5848509380, 0.8400848580, 1.5174346700, 2.1947142900", \
                        "0.0271492130, 0.0319994861, 0.0369634082, 0.0506047466, 0.0643312543, 0.1006991500, 0.1370155490, 0.2333113590, 0.3295429490, 0.5848520600, 0.8400849010, 1.5174347800, 2.1947143000", \
                        "0.0318488811, 0.0360726996, 0.0404181857, 0.0524908389, 0.0651678539, 0.1006993620, 0.1370143270, 0.2333116880, 0.3295428560, 0.5848515380, 0.8400846510, 1.5174345200, 2.1947141100", \
                        "0.0382600206, 0.0422666981, 0.0461299328, 0.0569841702, 0.0686038022, 0.1017618710, 0.1370217860, 0.2333125300, 0.3295431940, 0.5848518650, 0.8400849560, 1.5174347000, 2.1947143000", \
                        "0.0507313259, 0.0560128477, 0.0608103323, 0.0720189688, 0.0818317728, 0.1104773250, 0.1420575400, 0.2334308820, 0.3295429990, 0.5848513920, 0.8400846860, 1.5174349300, 2.1947142400", \
                        "0.0617817018, 0.0680231117, 0.0736465364, 0.0866380919, 0.0978484110, 0.1240696090, 0.1525302070, 0.2374401440, 0.3297944480, 0.5848519930, 0.8400846640, 1.5174347700, 2.1947142100", \
                        "0.0833645767, 0.0916630167, 0.0990977736, 0.1159646240, 0.1302001740, 0.1613108280, 0.1872826080, 0.2598931120, 0.3424413550, 0.5849850570, 0.8400845030, 1.5174349100, 2.1947141100", \
                        "0.1013122750, 0.1114627110, 0.1205160140, 0.1409987810, 0.1581244600, 0.1948712070, 0.2248846060, 0.2929176900, 0.3671953170, 0.5930151670, 0.8401708280, 1.5174348900, 2.1947141300", \
                        "0.1349763910, 0.1486120800, 0.1608454130, 0.1886074840, 0.2117763420, 0.2607601450, 0.2996812860, 0.3810937030, 0.4480356810, 0.6419729170, 0.8643468420, 1.5174346000, 2.1947141900", \
                        "0.1628512170, 0.1792218770, 0.1939800680, 0.2277080570, 0.2560402110, 0.3160405940, 0.3633567940, 0.4602274030, 0.5371794120, 0.7155284190, 0.9168414670, 1.5284885500, 2.1947142100");
                }
                cell_fall ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0162669501, 0.0180602252, 0.0197823739, 0.0242445554, 0.0286320988, 0.0401676988, 0.0516526367, 0.0820815824, 0.1124851850, 0.1931626590, 0.2738297000, 0.4879389590, 0.7020458760", \
                        "0.0183424663, 0.0201537475, 0.0219106118, 0.0264133209, 0.0308242109, 0.0423984941, 0.0539007563, 0.0843463581, 0.1147580170, 0.1954427620, 0.2761130270, 0.4902251490, 0.7043332540", \
                        "0.0202548504, 0.0221279458, 0.0239038142, 0.0284438502, 0.0328705380, 0.0444767971, 0.0559919623, 0.0864568649, 0.1168762780, 0.1975679550, 0.2782411080, 0.4923562340, 0.7064654150", \
                        "0.0236039358, 0.0258515510, 0.0279244957, 0.0329124128, 0.0374276664, 0.0490898042, 0.0606401038, 0.0911443706, 0.1215809020, 0.2022926910, 0.2829734910, 0.4970966340, 0.7112087880", \
                        "0.0262420909, 0.0288127143, 0.0311455068, 0.0366823650, 0.0416664497, 0.0536215880, 0.0652072427, 0.0957578059, 0.1262138760, 0.2069478580, 0.2876380110, 0.5017702270, 0.7158859630", \
                        "0.0305364575, 0.0338492712, 0.0368295737, 0.0437012055, 0.0496550965, 0.0633467513, 0.0755883167, 0.1062855610, 0.1368045830, 0.2176067860, 0.2983243080, 0.5124853450, 0.7266121710", \
                        "0.0332715356, 0.0372642685, 0.0408399438, 0.0490260876, 0.0560080486, 0.0715453379, 0.0849648958, 0.1167159930, 0.1473186610, 0.2282133020, 0.3089680850, 0.5231682010, 0.7373102260", \
                        "0.0362968977, 0.0416693891, 0.0464586881, 0.0573445478, 0.0665230245, 0.0864140519, 0.1027898560, 0.1391884470, 0.1713124740, 0.2525170630, 0.3333956140, 0.5477245330, 0.7619165530", \
                        "0.0366377692, 0.0432225136, 0.0490867663, 0.0623438169, 0.0734649148, 0.0973603278, 0.1167287720, 0.1582211220, 0.1933703490, 0.2766347780, 0.3576900960, 0.5722025060, 0.7864655830", \
                        "0.0319613407, 0.0409993302, 0.0490023567, 0.0670023370, 0.0819962206, 0.1139210430, 0.1394840830, 0.1927393330, 0.2354984470, 0.3297697290, 0.4132016980, 0.6283495370, 0.8428568930", \
                        "0.0229742570, 0.0341452646, 0.0440131744, 0.0661254158, 0.0844719280, 0.1233486000, 0.1543084500, 0.2182333170, 0.2686950100, 0.3754648780, 0.4660386060, 0.6841202420, 0.8989859850", \
                        "-0.0057618226, 0.0095479020, 0.0230263576, 0.0531315261, 0.0780199163, 0.1305150500, 0.1720844610, 0.2572107250, 0.3235660930, 0.4595509030, 0.5681882810, 0.8097646400, 1.0273790200", \
                        "-0.0399120420, -0.0213060965, -0.0048978864, 0.0317826692, 0.0621204345, 0.1260833480, 0.1766651240, 0.2799396040, 0.3600706490, 0.5227602880, 0.6501075720, 0.9207393250, 1.1530926800");
                }
                fall_transition ("kerf_delay_13_13") {
                    index_1("0.0100000000, 0.0165253000, 0.0230506000, 0.0380917500, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753710000, 1.5000000000");
                    index_2("0.0005000000, 0.0009135900, 0.0013271800, 0.0024249950, 0.0035228100, 0.0064368150, 0.0093508200, 0.0170856100, 0.0248204000, 0.0453514000, 0.0658824000, 0.1203792000, 0.1748760000");
                    values("0.0078084208, 0.0099741695, 0.0121460623, 0.0178936254, 0.0236324460, 0.0388458973, 0.0540529002, 0.0944189033, 0.1347928060, 0.2419495970, 0.3491090820, 0.6335422510, 0.9179789340", \
                        "0.0079026722, 0.0100272122, 0.0121726494, 0.0178876373, 0.0236103630, 0.0388453706, 0.0540533362, 0.0944238665, 0.1347942560, 0.2419496590, 0.3491088310, 0.6335427840, 0.9179791270", \
                        "0.0084307651, 0.0104004292, 0.0124058026, 0.0179694363, 0.0236345551, 0.0388432902, 0.0540521719, 0.0944227729, 0.1347923250, 0.2419517450, 0.3491089990, 0.6335432180, 0.9179785450", \
                        "0.0102907145, 0.0121555389, 0.0139517916, 0.0190260940, 0.0243421033, 0.0389625560, 0.0540580372, 0.0944232174, 0.1347888360, 0.2419498150, 0.3491094400, 0.6335429270, 0.9179787390", \
                        "0.0121060512, 0.0140097916, 0.0159393988, 0.0207962860, 0.0257376251, 0.0397575505, 0.0543744049, 0.0944199631, 0.1347925420, 0.2419517030, 0.3491080120, 0.6335427030, 0.9179791180", \
                        "0.0162908915, 0.0184073500, 0.0204393614, 0.0255246340, 0.0304679895, 0.0432055840, 0.0567649016, 0.0950492684, 0.1347992760, 0.2419514100, 0.3491078030, 0.6335432030, 0.9179792250", \
                        "0.0202314913, 0.0226064753, 0.0248170165, 0.0302623011, 0.0353603996, 0.0482168603, 0.0607841594, 0.0971263152, 0.1357126790, 0.2419501320, 0.3491081760, 0.6335432460, 0.9179791400", \
                        "0.0285784605, 0.0314416935, 0.0341260269, 0.0405132904, 0.0462624961, 0.0599777984, 0.0727652267, 0.1058955240, 0.1414675610, 0.2431641250, 0.3491078640, 0.6335420820, 0.9179786760", \
                        "0.0362409707, 0.0395529175, 0.0426175158, 0.0499021638, 0.0563386702, 0.0713073195, 0.0847278291, 0.1180774970, 0.1510250440, 0.2476261500, 0.3506276050, 0.6335432380, 0.9179792240", \
                        "0.0525416271, 0.0566307827, 0.0604300212, 0.0694306272, 0.0773341215, 0.0952090262, 0.1105964090, 0.1464437460, 0.1796300190, 0.2670567930, 0.3625319340, 0.6350604300, 0.9179792100", \
                        "0.0678195096, 0.0724465667, 0.0767943237, 0.0871697449, 0.0962929094, 0.1167931970, 0.1341686950, 0.1733705610, 0.2081725110, 0.2949452860, 0.3831494860, 0.6433935050, 0.9196178240", \
                        "0.1007983810, 0.1062380410, 0.1114655490, 0.1242125600, 0.1355713930, 0.1611753160, 0.1826659790, 0.2296937090, 0.2695149930, 0.3621209660, 0.4486217760, 0.6833461160, 0.9418544610", \
                        "0.1313001860, 0.1373166050, 0.1432192010, 0.1578577990, 0.1710425550, 0.2009143140, 0.2259636650, 0.2802080840, 0.3251781660, 0.4259814000, 0.5159618580, 0.7434454800, 0.9838641250");
                }
            }
        }
    }
}
