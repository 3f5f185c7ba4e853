/* clvtbench NLDM, run reference-23ac21e1e68b */
library (clvtbench__tt_100C_1v80) {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 100;
    operating_conditions (tt_100C_1v80) {
        process : 1;
        voltage : 1.8;
        temperature : 100;
    }
    default_operating_conditions : tt_100C_1v80;
    voltage_map (VPWR, 1.8);
    voltage_map (VPB, 1.8);
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);
    default_max_transition : 1.5;
    lu_table_template (delay_template_8x8) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
        index_2 ("0.0005, 0.00136324, 0.00371685, 0.0101339, 0.02763, 0.0753326, 0.205393, 0.56");
    }
    power_lut_template (energy_template_8x8) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
        index_2 ("0.0005, 0.00136324, 0.00371685, 0.0101339, 0.02763, 0.0753326, 0.205393, 0.56");
    }
    cell (sky130_fd_sc_hd__inv_4) {
        /* width times height of the cell's SIZE in the kit's hd LEF */
        area : 6.256;
        cell_leakage_power : 0.05628366;
        leakage_power () {
            when : "!A";
            value : 0.06094872;
        }
        leakage_power () {
            when : "A";
            value : 0.0516186;
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pg_pin (VPB) {
            pg_type : nwell;
            voltage_name : VPB;
        }
        pg_pin (VNB) {
            pg_type : pwell;
            voltage_name : VNB;
        }
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.008487194444;
            rise_capacitance : 0.008489555556;
            fall_capacitance : 0.008484833333;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            max_capacitance : 0.56;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00136324, 0.00371685, 0.0101339, 0.02763, 0.0753326, 0.205393, 0.56");
                    values ("0.01295387, 0.01473693, 0.01941462, 0.0313034, 0.06171638, 0.1426189, 0.362074, 0.9599182", \
                            "0.0173502, 0.01895183, 0.02331561, 0.03497457, 0.06553932, 0.1467113, 0.366326, 0.9642519", \
                            "0.0230649, 0.02576311, 0.0317017, 0.04344774, 0.07381453, 0.1551974, 0.3750466, 0.9731007", \
                            "0.03093902, 0.03486563, 0.04351438, 0.06029621, 0.09167766, 0.1729145, 0.3929743, 0.9912134", \
                            "0.04254477, 0.047984, 0.06024851, 0.08461782, 0.1277851, 0.2100464, 0.4299542, 1.028346", \
                            "0.06168026, 0.06890511, 0.08543408, 0.1194442, 0.1819611, 0.2872294, 0.5065072, 1.104621", \
                            "0.09499806, 0.1045252, 0.1264327, 0.1721138, 0.2595313, 0.4122172, 0.6652425, 1.2617", \
                            "0.1555893, 0.1679465, 0.1967571, 0.2574122, 0.3753248, 0.5909435, 0.9551906, 1.586042");
                }
                cell_fall (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00136324, 0.00371685, 0.0101339, 0.02763, 0.0753326, 0.205393, 0.56");
                    values ("0.009319947, 0.010287, 0.01279179, 0.0190225, 0.03497276, 0.07766028, 0.1936756, 0.5098374", \
                            "0.01164265, 0.01306288, 0.01620077, 0.02253805, 0.03861314, 0.08139935, 0.1974597, 0.5136423", \
                            "0.01390984, 0.01596899, 0.02055256, 0.02948385, 0.04620672, 0.08908865, 0.2052134, 0.5214255", \
                            "0.01555999, 0.01851291, 0.02511979, 0.03817108, 0.06125267, 0.1049701, 0.2211248, 0.5373631", \
                            "0.01497749, 0.01919993, 0.0286404, 0.04741144, 0.08110094, 0.1376554, 0.2538666, 0.570036", \
                            "0.008530641, 0.01455215, 0.02801161, 0.05476201, 0.1032381, 0.1855998, 0.321558, 0.6371536", \
                            "-0.01108425, -0.002695552, 0.01617655, 0.05398775, 0.1229695, 0.2417394, 0.4382602, 0.7755083", \
                            "-0.05888073, -0.04763626, -0.02184709, 0.03080826, 0.1281223, 0.2973874, 0.5815415, 1.045902");
                }
                rise_transition (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00136324, 0.00371685, 0.0101339, 0.02763, 0.0753326, 0.205393, 0.56");
                    values ("0.007168288, 0.009280227, 0.01503431, 0.03070358, 0.07338885, 0.1897352, 0.5069309, 1.371747", \
                            "0.008461631, 0.0100406, 0.01504496, 0.03070458, 0.07338939, 0.1897355, 0.506931, 1.371747", \
                            "0.01337888, 0.01548034, 0.01904534, 0.03171814, 0.0733907, 0.1897359, 0.5069311, 1.371747", \
                            "0.01920798, 0.02211011, 0.02841646, 0.04028315, 0.0753222, 0.1897373, 0.5069317, 1.371748", \
                            "0.02827248, 0.03242731, 0.0416078, 0.05918224, 0.09110114, 0.1915709, 0.5069318, 1.371748", \
                            "0.0428315, 0.04835414, 0.06108431, 0.08678335, 0.1316465, 0.2176435, 0.5072502, 1.371748", \
                            "0.06848024, 0.07545449, 0.09197732, 0.1272332, 0.1930835, 0.3019409, 0.5440509, 1.371748", \
                            "0.1167598, 0.1250086, 0.1455511, 0.1912701, 0.2824491, 0.4428356, 0.7025532, 1.409593");
                }
                fall_transition (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00136324, 0.00371685, 0.0101339, 0.02763, 0.0753326, 0.205393, 0.56");
                    values ("0.003486695, 0.004303634, 0.00710057, 0.01473491, 0.03555621, 0.09232613, 0.2471053, 0.669106", \
                            "0.005351431, 0.006331754, 0.008323537, 0.01491423, 0.0355569, 0.09232636, 0.2471054, 0.669106", \
                            "0.008282208, 0.009661012, 0.01269295, 0.01869896, 0.03623326, 0.09232679, 0.2471055, 0.6691062", \
                            "0.01317651, 0.01520743, 0.01959342, 0.0280787, 0.04397075, 0.09313774, 0.2471057, 0.6691063", \
                            "0.02150344, 0.0244295, 0.03074394, 0.04290031, 0.06461606, 0.1066093, 0.2472781, 0.6691064", \
                            "0.03636301, 0.04047329, 0.04938219, 0.06661116, 0.09742425, 0.1505918, 0.2670322, 0.6691064", \
                            "0.06334145, 0.06898985, 0.0814953, 0.1058757, 0.1494367, 0.2244849, 0.3526665, 0.6903593", \
                            "0.1138308, 0.1211265, 0.1381624, 0.1726762, 0.2345538, 0.3406479, 0.5205291, 0.8362728");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00136324, 0.00371685, 0.0101339, 0.02763, 0.0753326, 0.205393, 0.56");
                    values ("0.01914479497, 0.01948511548, 0.02021339808, 0.02127361338, 0.02192560226, 0.02090753939, 0.01572759244, 1.777384638e-05", \
                            "0.01895309196, 0.01914005289, 0.01959833567, 0.02049313125, 0.02145562019, 0.02099033727, 0.01624959026, 0.0008457716228", \
                            "0.01907458818, 0.01914706784, 0.0193558702, 0.01988472574, 0.02083245544, 0.02106593283, 0.01718558577, 0.002321767068", \
                            "0.01968226073, 0.01966635959, 0.01966420143, 0.01979525556, 0.02031062416, 0.02102092301, 0.01860757648, 0.005057757728", \
                            "0.02131592755, 0.02118860461, 0.02095946574, 0.0206657182, 0.02051724337, 0.02086969997, 0.02024195678, 0.00953973854", \
                            "0.0252993025, 0.0249923362, 0.0244049965, 0.02351958695, 0.02246786753, 0.0216616558, 0.0214785104, 0.01546169897", \
                            "0.03428611346, 0.03373272063, 0.03259331997, 0.03073158805, 0.02828882314, 0.02558737956, 0.02344761601, 0.02127560814", \
                            "0.05361531572, 0.05278273, 0.05093592828, 0.04757191353, 0.04275872206, 0.03696324406, 0.03089045095, 0.02618940981");
                }
                fall_power (energy_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00136324, 0.00371685, 0.0101339, 0.02763, 0.0753326, 0.205393, 0.56");
                    values ("-0.008361905763, -0.007937483756, -0.007192752283, -0.00630020585, -0.005718899949, -0.005471248818, -0.005383960216, -0.005353548258", \
                            "-0.008980045044, -0.008682128282, -0.008013464991, -0.006973138508, -0.006080576329, -0.005619751182, -0.005436234609, -0.005369264665", \
                            "-0.009268066917, -0.009101766453, -0.00866287347, -0.007751877721, -0.006637502136, -0.005886786262, -0.005542025517, -0.005407195592", \
                            "-0.008942507844, -0.008915671779, -0.008777559252, -0.008283174501, -0.007288050867, -0.006294174387, -0.005723025842, -0.005477747686", \
                            "-0.007469238808, -0.007597977097, -0.00780346721, -0.007923477867, -0.007567753009, -0.006707063386, -0.005961442515, -0.005577308444", \
                            "-0.003557647661, -0.003880570148, -0.004526413142, -0.005492101754, -0.006343856754, -0.00646448019, -0.006009570251, -0.005618270856", \
                            "0.00545025969, 0.004899796238, 0.003702146568, 0.00156959529, -0.001243050893, -0.003660705559, -0.004826226848, -0.005134734825", \
                            "0.0248390758, 0.02404940087, 0.02223517872, 0.01865965368, 0.01296715237, 0.00625735332, 0.0007998789278, -0.002377357234");
                }
            }
        }
    }
    cell (sky130_fd_sc_hd__a21oi_1) {
        /* width times height of the cell's SIZE in the kit's hd LEF */
        area : 5.0048;
        cell_leakage_power : 0.016856037;
        leakage_power () {
            when : "!A1&!A2&!B1";
            value : 0.01697598;
        }
        leakage_power () {
            when : "!A1&!A2&B1";
            value : 0.012904686;
        }
        leakage_power () {
            when : "!A1&A2&!B1";
            value : 0.03047454;
        }
        leakage_power () {
            when : "!A1&A2&B1";
            value : 0.012904704;
        }
        leakage_power () {
            when : "A1&!A2&!B1";
            value : 0.02728026;
        }
        leakage_power () {
            when : "A1&!A2&B1";
            value : 0.01290465;
        }
        leakage_power () {
            when : "A1&A2&!B1";
            value : 0.016123806;
        }
        leakage_power () {
            when : "A1&A2&B1";
            value : 0.00527967;
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pg_pin (VPB) {
            pg_type : nwell;
            voltage_name : VPB;
        }
        pg_pin (VNB) {
            pg_type : pwell;
            voltage_name : VNB;
        }
        pin (A1) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002099658333;
            rise_capacitance : 0.002091838889;
            fall_capacitance : 0.002107477778;
        }
        pin (A2) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002058166667;
            rise_capacitance : 0.002064405556;
            fall_capacitance : 0.002051927778;
        }
        pin (B1) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002121883333;
            rise_capacitance : 0.002121894444;
            fall_capacitance : 0.002121872222;
        }
        pin (Y) {
            direction : output;
            function : "!((A1&A2) | B1)";
            max_capacitance : 0.07;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            timing () {
                related_pin : "A1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.04722206, 0.05533021, 0.07082257, 0.1007454, 0.1598089, 0.2782432, 0.5173741, 1.001345", \
                            "0.05017997, 0.05820989, 0.07382109, 0.1041273, 0.1636439, 0.2824262, 0.5217886, 1.005913", \
                            "0.05751523, 0.06531198, 0.0807054, 0.1110712, 0.1710003, 0.2902798, 0.5300139, 1.014371", \
                            "0.07137489, 0.07950357, 0.09468452, 0.1246973, 0.1846259, 0.3043302, 0.5445827, 1.029324", \
                            "0.08969673, 0.1002674, 0.1191434, 0.1522175, 0.2119009, 0.3316136, 0.5723237, 1.05761", \
                            "0.1143399, 0.1290183, 0.1543149, 0.1964118, 0.2664741, 0.3880324, 0.6287989, 1.114559", \
                            "0.152844, 0.1726976, 0.2069686, 0.263473, 0.353776, 0.4992194, 0.7462914, 1.231972", \
                            "0.2259582, 0.2520173, 0.2969502, 0.3711322, 0.4899838, 0.6770165, 0.9746621, 1.475572");
                }
                cell_fall (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.02673121, 0.03049958, 0.03766896, 0.05143149, 0.07829609, 0.1316716, 0.2389152, 0.4555089", \
                            "0.02967817, 0.03347012, 0.04069728, 0.05452495, 0.08144418, 0.1348563, 0.2421216, 0.4587299", \
                            "0.03654949, 0.04020616, 0.04739853, 0.06129188, 0.08829942, 0.1417809, 0.2490897, 0.4657237", \
                            "0.04803126, 0.05286411, 0.06140741, 0.07579425, 0.1027539, 0.1562866, 0.2636399, 0.4803037", \
                            "0.06103332, 0.06775264, 0.07974076, 0.09999614, 0.1325261, 0.186469, 0.293736, 0.5103616", \
                            "0.07343234, 0.08270067, 0.09937759, 0.1278658, 0.1739528, 0.2451459, 0.3561006, 0.5723142", \
                            "0.07989972, 0.09263101, 0.1156424, 0.1552102, 0.2198738, 0.3206928, 0.472138, 0.700545", \
                            "0.06817748, 0.08562781, 0.1172558, 0.1718082, 0.2613831, 0.4023481, 0.616417, 0.932377");
                }
                rise_transition (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.03239032, 0.04226112, 0.06228109, 0.1028045, 0.1847884, 0.3507451, 0.6868478, 1.367666", \
                            "0.03243521, 0.04228262, 0.06228754, 0.1028057, 0.1847887, 0.3507452, 0.6868486, 1.367666", \
                            "0.0325783, 0.0423614, 0.0623127, 0.1028091, 0.1847893, 0.3507457, 0.6868487, 1.367666", \
                            "0.03624367, 0.04495096, 0.06342033, 0.1029165, 0.184792, 0.3507461, 0.686849, 1.367666", \
                            "0.04929007, 0.0580739, 0.07467511, 0.109638, 0.186442, 0.3507481, 0.6868495, 1.367666", \
                            "0.07294319, 0.08262315, 0.101319, 0.1367721, 0.2049682, 0.3568878, 0.6868511, 1.367667", \
                            "0.1138752, 0.1248583, 0.1465798, 0.1873562, 0.261403, 0.3993318, 0.7025626, 1.367669", \
                            "0.1763131, 0.1894533, 0.2159136, 0.2660499, 0.3557848, 0.5118835, 0.7934955, 1.403354");
                }
                fall_transition (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.0215074, 0.02581572, 0.03450399, 0.05201712, 0.08744932, 0.159252, 0.3047037, 0.5992492", \
                            "0.02135265, 0.02573697, 0.03447531, 0.0520112, 0.0874488, 0.1592519, 0.3047036, 0.5992491", \
                            "0.02242393, 0.02637436, 0.03459735, 0.05193503, 0.08744574, 0.1592521, 0.3047035, 0.5992493", \
                            "0.02982306, 0.03408833, 0.04116887, 0.05575269, 0.08823841, 0.1592523, 0.3047035, 0.5992492", \
                            "0.04228815, 0.04781802, 0.05748278, 0.07386231, 0.1017269, 0.1637138, 0.3047062, 0.5992488", \
                            "0.06346693, 0.07106816, 0.08417461, 0.1058039, 0.1406146, 0.1972676, 0.3180125, 0.599255", \
                            "0.09820719, 0.1089913, 0.1274077, 0.1573105, 0.2042666, 0.2771367, 0.3926192, 0.6317489", \
                            "0.155763, 0.1714664, 0.1980044, 0.2404043, 0.3056676, 0.4047082, 0.5552713, 0.7904801");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power (energy_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.008766660074, 0.008894359487, 0.009037507947, 0.009164508514, 0.00924640811, 0.009268378086, 0.00921279939, 0.009037669301", \
                            "0.008568926217, 0.008680770693, 0.008841505163, 0.009020147719, 0.009162167274, 0.009230757201, 0.009202538468, 0.009034068354", \
                            "0.008396952931, 0.008479330923, 0.008614415426, 0.008804146011, 0.009003045562, 0.009141115445, 0.009166356658, 0.009032266504", \
                            "0.008270392155, 0.008327839063, 0.008421739646, 0.008571402414, 0.008777682111, 0.008980192006, 0.009085173173, 0.009014262963", \
                            "0.008193508236, 0.00823027165, 0.008291897961, 0.008390494532, 0.008546554388, 0.008757704856, 0.0089411662, 0.008963855941", \
                            "0.008352418611, 0.008345998198, 0.008349375968, 0.00837661962, 0.00844411845, 0.008575708726, 0.008763311208, 0.008881041606", \
                            "0.009452196541, 0.009341642767, 0.009191101839, 0.009024052195, 0.008876808895, 0.008786096355, 0.008789017769, 0.008866610371", \
                            "0.01272818948, 0.01248271965, 0.01209810582, 0.01157388051, 0.01096133429, 0.01034123698, 0.009803431944, 0.009433541421");
                }
                fall_power (energy_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.0002457277186, 9.575350542e-05, 0.0001159762117, 0.0001410214081, 0.0001703400458, 0.0002024979188, 0.0002373166184, 0.000270075272", \
                            "-6.24559786e-05, -3.784355127e-05, -5.814512583e-07, 4.223596076e-05, 8.548406547e-05, 0.0001265814496, 0.0001656864838, 0.0002018325541", \
                            "-0.0002379488888, -0.0001945466627, -0.000138749947, -6.916224523e-05, 4.274930592e-07, 6.138239934e-05, 0.0001121152428, 0.0001551324467", \
                            "-0.0003729293582, -0.0003220803487, -0.0002621866933, -0.0001795538824, -8.666682403e-05, -1.497476598e-06, 6.786946337e-05, 0.0001225983608", \
                            "-0.0003348568632, -0.0003097488271, -0.0002803116374, -0.0002228066375, -0.0001379028119, -4.554095776e-05, 3.525020871e-05, 9.933221788e-05", \
                            "0.0001167981309, 9.78028084e-05, 5.670505521e-05, 1.605920946e-05, 1.528556478e-06, 2.582335042e-05, 7.067665575e-05, 0.0001156326923", \
                            "0.001500297247, 0.001420201957, 0.001272762282, 0.001055915559, 0.0007973100919, 0.0005642709954, 0.0004064609255, 0.0003163944756", \
                            "0.004874856937, 0.004720662164, 0.004436329264, 0.003971398667, 0.003307526338, 0.002521029455, 0.001777685784, 0.001204603694");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.06277343, 0.07018878, 0.08491302, 0.1141943, 0.1728549, 0.291078, 0.5301168, 1.014038", \
                            "0.06629642, 0.07379534, 0.08864656, 0.118101, 0.1769332, 0.2952881, 0.5344164, 1.018419", \
                            "0.0739761, 0.08146331, 0.09635437, 0.1259412, 0.184973, 0.3035284, 0.5428041, 1.026901", \
                            "0.08864163, 0.09608607, 0.1109008, 0.1404585, 0.1995875, 0.3183494, 0.5578375, 1.04209", \
                            "0.1123814, 0.1213267, 0.1381581, 0.1686857, 0.2277957, 0.3466728, 0.586395, 1.070882", \
                            "0.1458522, 0.1576219, 0.1791914, 0.2174332, 0.284132, 0.4040089, 0.6439142, 1.128662", \
                            "0.1965099, 0.2123243, 0.2412401, 0.2916803, 0.3763573, 0.5174561, 0.7623012, 1.247104", \
                            "0.2871932, 0.3076439, 0.3451116, 0.4107983, 0.521229, 0.7010289, 0.9934417, 1.491669");
                }
                cell_fall (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.03037151, 0.03410458, 0.04125031, 0.05499184, 0.08184167, 0.1352081, 0.242446, 0.4590377", \
                            "0.03335943, 0.03711974, 0.04430346, 0.05808453, 0.08496585, 0.1383529, 0.2456042, 0.4622069", \
                            "0.03910435, 0.04282698, 0.0500248, 0.06388154, 0.0908424, 0.1442859, 0.2515707, 0.468192", \
                            "0.04858633, 0.05294361, 0.06097646, 0.07549406, 0.1025876, 0.1561741, 0.2635516, 0.4802268", \
                            "0.06111719, 0.06680182, 0.07703305, 0.0948242, 0.1255679, 0.1803037, 0.287938, 0.504763", \
                            "0.07318839, 0.08121501, 0.09561985, 0.1201545, 0.1601667, 0.2254066, 0.3374538, 0.5547669", \
                            "0.07811693, 0.08956139, 0.1101641, 0.1452669, 0.2019259, 0.2898234, 0.4268972, 0.6562458", \
                            "0.0634517, 0.07947603, 0.1084931, 0.1582674, 0.2389841, 0.3637943, 0.5511367, 0.8355423");
                }
                rise_transition (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.04540013, 0.05537766, 0.07554075, 0.116243, 0.198456, 0.3646873, 0.7010904, 1.382212", \
                            "0.04540064, 0.05537947, 0.07554165, 0.1162434, 0.1984562, 0.3646873, 0.7010904, 1.382212", \
                            "0.04543285, 0.05539242, 0.07554581, 0.1162442, 0.1984564, 0.3646875, 0.7010907, 1.382213", \
                            "0.04693787, 0.05633687, 0.07581482, 0.116277, 0.1984574, 0.3646879, 0.7010908, 1.382213", \
                            "0.05826187, 0.06694119, 0.08417813, 0.1210859, 0.199416, 0.3646885, 0.7010911, 1.382213", \
                            "0.08136087, 0.09115095, 0.1099345, 0.1456113, 0.2157013, 0.3698107, 0.7010928, 1.382213", \
                            "0.1208541, 0.1327357, 0.1551299, 0.1961085, 0.2702533, 0.4097264, 0.7155768, 1.382215", \
                            "0.1779857, 0.1933021, 0.2220465, 0.2739566, 0.3644821, 0.5208017, 0.8037743, 1.41654");
                }
                fall_transition (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.02144339, 0.02577528, 0.03447984, 0.05200794, 0.08744781, 0.159252, 0.3047037, 0.5992492", \
                            "0.02137493, 0.02573343, 0.03446272, 0.05200412, 0.08744755, 0.159252, 0.3047035, 0.5992487", \
                            "0.02197849, 0.02613489, 0.03459198, 0.05197187, 0.08744534, 0.159252, 0.3047036, 0.5992493", \
                            "0.02669221, 0.03062372, 0.03823511, 0.05422949, 0.08811895, 0.1592527, 0.3047035, 0.5992491", \
                            "0.03719825, 0.04154584, 0.04982558, 0.06554164, 0.09603639, 0.162339, 0.3047178, 0.5992492", \
                            "0.05671689, 0.06217782, 0.07223358, 0.09023326, 0.1225136, 0.1830895, 0.3135349, 0.5995349", \
                            "0.09051611, 0.09787929, 0.1111766, 0.1341607, 0.1729627, 0.2394728, 0.3613466, 0.6205781", \
                            "0.146682, 0.1573196, 0.1761959, 0.2078776, 0.2590221, 0.3411822, 0.4777709, 0.7239715");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power (energy_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.01109186407, 0.0112011284, 0.01123174093, 0.01126456556, 0.01129318521, 0.0112998552, 0.0112592165, 0.01110946639", \
                            "0.01105880913, 0.01108743955, 0.01113437807, 0.01118932469, 0.01123990432, 0.01126601429, 0.01123419557, 0.01107886545", \
                            "0.01093793779, 0.01096806176, 0.01102013028, 0.01109212289, 0.01116880251, 0.01122353246, 0.01121457372, 0.01107886359", \
                            "0.01084289499, 0.01087096605, 0.01091351263, 0.01098267933, 0.01107303897, 0.01115944892, 0.01118883015, 0.01108605999", \
                            "0.01077312122, 0.01080182023, 0.01083534873, 0.01088907145, 0.01096989137, 0.01107052174, 0.01114364307, 0.01109505289", \
                            "0.01086157919, 0.01087576789, 0.01088420396, 0.01090381601, 0.01094395523, 0.01101128566, 0.01109646809, 0.01110943844", \
                            "0.01178058223, 0.0117334053, 0.01164059071, 0.01151920757, 0.01139194491, 0.01129007296, 0.01123899468, 0.01122100724", \
                            "0.01481843401, 0.01468483286, 0.0144298194, 0.01403159465, 0.01349680916, 0.01289759267, 0.01233998839, 0.01191033828");
                }
                fall_power (energy_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.0001093752781, 0.0001180131004, 0.0001323317427, 0.000151950711, 0.0001768236348, 0.0002059645614, 0.0002391622422, 0.0002710566378", \
                            "-4.104475156e-06, 1.233119358e-05, 3.732281953e-05, 6.789423806e-05, 0.0001004259736, 0.0001352053947, 0.0001701650923, 0.0002048172658", \
                            "-0.0001508431846, -0.0001186832146, -7.607376326e-05, -2.336176449e-05, 2.984712446e-05, 7.785976844e-05, 0.0001211192569, 0.0001603011251", \
                            "-0.0003000808787, -0.0002564618924, -0.000203075185, -0.0001303034445, -5.109776259e-05, 2.113284771e-05, 8.070869881e-05, 0.0001291652327", \
                            "-0.000356841111, -0.0003217591034, -0.0002791276678, -0.0002112399544, -0.0001229002795, -3.289776907e-05, 4.410121618e-05, 0.0001043868891", \
                            "-0.0001268686273, -0.0001201609935, -0.0001211557967, -0.0001100908711, -7.342466392e-05, -1.389839923e-05, 5.078584303e-05, 0.0001062513887", \
                            "0.0009008299131, 0.0008515272739, 0.000759164541, 0.0006293774546, 0.0004835899966, 0.0003625305104, 0.000289073632, 0.0002520666517", \
                            "0.003836035851, 0.003703315379, 0.003461067222, 0.003076777753, 0.002549653051, 0.001948846488, 0.001395604013, 0.0009739322995");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.04843731, 0.05619596, 0.07144069, 0.1013591, 0.1605996, 0.2792377, 0.5185266, 1.002591", \
                            "0.05068292, 0.0584152, 0.07368559, 0.1037831, 0.1633507, 0.2823288, 0.521873, 1.006109", \
                            "0.05736168, 0.06493525, 0.08003036, 0.1100441, 0.1697734, 0.2891153, 0.5290297, 1.013537", \
                            "0.07356082, 0.08076854, 0.09547895, 0.1250624, 0.1844876, 0.3038846, 0.5441346, 1.029005", \
                            "0.1008815, 0.1106917, 0.1283492, 0.1585984, 0.2171884, 0.3359192, 0.5759988, 1.061092", \
                            "0.1399173, 0.1533372, 0.1776618, 0.2193645, 0.2871414, 0.4047041, 0.6434614, 1.127933", \
                            "0.2001022, 0.2176707, 0.2500075, 0.3066321, 0.4001199, 0.5465138, 0.7860268, 1.267888", \
                            "0.3010997, 0.3236, 0.3651612, 0.4388621, 0.5638365, 0.7649394, 1.072948, 1.561398");
                }
                cell_fall (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.01272595, 0.01484871, 0.01888597, 0.02668372, 0.04211642, 0.07310201, 0.1356977, 0.2623818", \
                            "0.01625571, 0.01845115, 0.02252585, 0.03040711, 0.04592298, 0.07697187, 0.1396058, 0.2663118", \
                            "0.02063527, 0.02399993, 0.02951996, 0.03805221, 0.05362637, 0.08474268, 0.147427, 0.2741634", \
                            "0.02496519, 0.02989991, 0.03807751, 0.05074412, 0.06950865, 0.1006677, 0.163373, 0.2901324", \
                            "0.02782703, 0.03491809, 0.04678941, 0.06541329, 0.09308672, 0.1330016, 0.1961907, 0.3228639", \
                            "0.02570877, 0.03585519, 0.0528737, 0.07975573, 0.1201636, 0.1786823, 0.2618739, 0.3902919", \
                            "0.01034233, 0.02471632, 0.04901224, 0.08757311, 0.1458317, 0.230946, 0.3524285, 0.5238478", \
                            "-0.03482099, -0.01543216, 0.01839827, 0.07313515, 0.1566538, 0.2793429, 0.4556899, 0.7054519");
                }
                rise_transition (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.04533248, 0.05533935, 0.07552717, 0.1162411, 0.1984557, 0.3646868, 0.70109, 1.382212", \
                            "0.04527653, 0.05531062, 0.07551799, 0.1162402, 0.1984558, 0.3646868, 0.7010901, 1.382212", \
                            "0.0450008, 0.05514711, 0.07546247, 0.1162341, 0.1984559, 0.3646872, 0.7010905, 1.382213", \
                            "0.04918123, 0.0579188, 0.07638816, 0.1160512, 0.1984535, 0.3646874, 0.7010905, 1.382213", \
                            "0.06494348, 0.07518472, 0.09042845, 0.124199, 0.1996828, 0.3646876, 0.7010913, 1.382213", \
                            "0.08542792, 0.09849176, 0.1213876, 0.1597335, 0.2240388, 0.3709147, 0.7010921, 1.382213", \
                            "0.1176099, 0.1347374, 0.1651334, 0.2160659, 0.2970865, 0.4283217, 0.7188576, 1.382215", \
                            "0.1702306, 0.1919994, 0.2309713, 0.2980035, 0.4075611, 0.577, 0.8440578, 1.424816");
                }
                fall_transition (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.010008, 0.01281894, 0.0181598, 0.02846188, 0.04886255, 0.09000049, 0.1732977, 0.3420229", \
                            "0.01113336, 0.01344985, 0.018292, 0.02846269, 0.04886328, 0.09000079, 0.1732977, 0.3420231", \
                            "0.01701866, 0.0186412, 0.02189501, 0.03013735, 0.04898869, 0.09000128, 0.1732979, 0.3420232", \
                            "0.02660842, 0.02869189, 0.03270718, 0.03999733, 0.05474163, 0.09106494, 0.1732982, 0.3420234", \
                            "0.04221043, 0.04500596, 0.05038244, 0.06003609, 0.07632122, 0.1053421, 0.176747, 0.3420237", \
                            "0.06790973, 0.07167349, 0.07901549, 0.09230553, 0.1145932, 0.150016, 0.2087164, 0.3507613", \
                            "0.1111756, 0.1162906, 0.1263904, 0.1448034, 0.1758097, 0.2249355, 0.2999263, 0.4192725", \
                            "0.1846754, 0.191859, 0.2061736, 0.2322848, 0.275901, 0.3446211, 0.4492251, 0.6051299");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power (energy_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.008517722455, 0.008645908315, 0.008744057568, 0.00885725368, 0.00895859632, 0.009012252387, 0.008993765994, 0.008841520824", \
                            "0.008405471234, 0.008463135893, 0.008564633145, 0.008702093255, 0.008844655882, 0.008944931928, 0.008958125513, 0.008828920327", \
                            "0.008266528517, 0.008308748903, 0.008389222159, 0.008517412273, 0.008683014903, 0.008833510938, 0.008898904499, 0.008809119289", \
                            "0.008248850926, 0.00827370041, 0.008311531781, 0.008388530038, 0.008519932767, 0.00868626881, 0.008806922368, 0.008774917136", \
                            "0.008449241201, 0.008453713219, 0.008445806325, 0.0084481046, 0.008485907667, 0.00858330421, 0.008708277891, 0.00873531267", \
                            "0.009077667491, 0.009048370448, 0.008984861138, 0.008896654489, 0.00879945652, 0.008732513192, 0.008735628119, 0.008749703385", \
                            "0.01062484356, 0.0105424804, 0.01039384856, 0.01017499691, 0.009885377165, 0.009554011098, 0.009253465173, 0.00904848295", \
                            "0.01421441297, 0.01403142585, 0.01372246739, 0.0132758246, 0.01268254271, 0.01194401277, 0.01111138084, 0.01031923571");
                }
                fall_power (energy_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("-0.001584681762, -0.001461152785, -0.001328061554, -0.001219742617, -0.001146793239, -0.001105452827, -0.001084278074, -0.001074328824", \
                            "-0.001736245664, -0.00160277459, -0.001431670894, -0.001271195084, -0.001152300699, -0.0010787511, -0.001038609757, -0.001018409513", \
                            "-0.00190366938, -0.001785835781, -0.001607627559, -0.001400846727, -0.001225277343, -0.001104916711, -0.001034069159, -0.0009962361232", \
                            "-0.001999343825, -0.001925365996, -0.00178851309, -0.001584864792, -0.001363705504, -0.001187085729, -0.001072067252, -0.001006465454", \
                            "-0.001855495814, -0.001848460694, -0.001807098235, -0.001694012325, -0.001505176935, -0.00129965979, -0.001140294939, -0.001040023528", \
                            "-0.001198244198, -0.001267299475, -0.001356311644, -0.001427897843, -0.001418972507, -0.001311732884, -0.001170285533, -0.00105909106", \
                            "0.0005064087717, 0.000352041821, 0.0001083609019, -0.0002180733818, -0.0005586602663, -0.0007989543863, -0.0008924205197, -0.0009023655578", \
                            "0.004382037198, 0.004131917349, 0.003707296229, 0.003058841128, 0.00220408052, 0.001282545295, 0.0005082868465, -1.534283709e-05");
                }
            }
        }
    }
}
