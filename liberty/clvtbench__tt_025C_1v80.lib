/* clvtbench NLDM, run reference-23ac21e1e68b */
library (clvtbench__tt_025C_1v80) {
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
    nom_temperature : 25;
    operating_conditions (tt_025C_1v80) {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : tt_025C_1v80;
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
        cell_leakage_power : 0.0059055894;
        leakage_power () {
            when : "!A";
            value : 0.0008999928;
        }
        leakage_power () {
            when : "A";
            value : 0.010911186;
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
            capacitance : 0.008225;
            rise_capacitance : 0.008226277778;
            fall_capacitance : 0.008223722222;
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
                    values ("0.01386935, 0.01582234, 0.02090814, 0.03382539, 0.06698835, 0.1552816, 0.3947742, 1.047184", \
                            "0.01867645, 0.02046226, 0.02526612, 0.0379669, 0.07127918, 0.1598639, 0.399539, 1.052046", \
                            "0.02659036, 0.02926323, 0.03509513, 0.04740046, 0.08054653, 0.1693622, 0.4093065, 1.061967", \
                            "0.03815888, 0.04215626, 0.0508079, 0.06734829, 0.1004266, 0.1891595, 0.4293702, 1.082262", \
                            "0.05566402, 0.06169072, 0.07475871, 0.0995049, 0.1421053, 0.2304876, 0.4706872, 1.123837", \
                            "0.08344936, 0.09215431, 0.1114185, 0.1485867, 0.2122391, 0.3163888, 0.5559468, 1.209104", \
                            "0.1312101, 0.1431652, 0.1701847, 0.2242109, 0.3195072, 0.4737216, 0.7319116, 1.38423", \
                            "0.2181999, 0.2341077, 0.2706589, 0.3458416, 0.4844766, 0.7154333, 1.079545, 1.744324");
                }
                cell_fall (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00136324, 0.00371685, 0.0101339, 0.02763, 0.0753326, 0.205393, 0.56");
                    values ("0.008771686, 0.009642943, 0.01188083, 0.01744691, 0.03175862, 0.07017084, 0.174625, 0.4593073", \
                            "0.01108496, 0.01243548, 0.01539649, 0.02120019, 0.03561635, 0.07410097, 0.1785877, 0.463285", \
                            "0.01353065, 0.01551662, 0.01988779, 0.02830584, 0.04361776, 0.08217268, 0.1867043, 0.4714219", \
                            "0.01539071, 0.01834391, 0.02482123, 0.03730716, 0.05902306, 0.09880894, 0.2033491, 0.4880806", \
                            "0.0145431, 0.01895363, 0.02862413, 0.04721282, 0.07943492, 0.132542, 0.2375631, 0.5222171", \
                            "0.006083065, 0.01267831, 0.02711064, 0.05485606, 0.1028495, 0.1813151, 0.3081974, 0.5922904", \
                            "-0.02031195, -0.01061673, 0.01068956, 0.05186351, 0.1233904, 0.2400346, 0.4262591, 0.7365947", \
                            "-0.08574328, -0.07196713, -0.04127007, 0.01892439, 0.1247788, 0.2984938, 0.5744854, 1.012349");
                }
                rise_transition (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00136324, 0.00371685, 0.0101339, 0.02763, 0.0753326, 0.205393, 0.56");
                    values ("0.007338789, 0.00960974, 0.01579438, 0.03263729, 0.07852703, 0.2036146, 0.544645, 1.474449", \
                            "0.007953654, 0.009816172, 0.01579641, 0.03263866, 0.07852779, 0.2036149, 0.5446451, 1.474448", \
                            "0.01261091, 0.01418692, 0.01831067, 0.03290214, 0.07852937, 0.2036154, 0.5446451, 1.474449", \
                            "0.01878665, 0.02143332, 0.02730289, 0.03914891, 0.07911464, 0.2036155, 0.5446451, 1.474449", \
                            "0.02932403, 0.03324433, 0.04158249, 0.05756572, 0.09044146, 0.2038204, 0.5446451, 1.474449", \
                            "0.04541032, 0.05138924, 0.06422491, 0.08784775, 0.1284654, 0.2210525, 0.5446452, 1.474449", \
                            "0.07095513, 0.07934133, 0.09824854, 0.1346846, 0.1949354, 0.2942111, 0.5644043, 1.474449", \
                            "0.1159733, 0.1266506, 0.1520435, 0.2049412, 0.2979154, 0.4426914, 0.6897105, 1.488071");
                }
                fall_transition (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00136324, 0.00371685, 0.0101339, 0.02763, 0.0753326, 0.205393, 0.56");
                    values ("0.00322671, 0.003888764, 0.006279718, 0.01305542, 0.03153188, 0.08190871, 0.2192569, 0.5937321", \
                            "0.004938369, 0.005833344, 0.007693606, 0.01336842, 0.0315327, 0.08190896, 0.219257, 0.5937323", \
                            "0.007793265, 0.009045859, 0.01181024, 0.01732406, 0.03245397, 0.0819094, 0.2192572, 0.5937321", \
                            "0.0127357, 0.01459169, 0.01856938, 0.02626532, 0.04051552, 0.08310185, 0.2192573, 0.5937324", \
                            "0.0209806, 0.02380399, 0.02974856, 0.04086757, 0.06050328, 0.0973391, 0.2197759, 0.5937323", \
                            "0.03505267, 0.03925793, 0.04814823, 0.06461896, 0.09280392, 0.1406861, 0.2414619, 0.5937328", \
                            "0.05979622, 0.06587953, 0.0789515, 0.1034098, 0.1448727, 0.2130894, 0.3281008, 0.6191183", \
                            "0.1045935, 0.1129866, 0.1317158, 0.1677916, 0.2293797, 0.3291226, 0.4915318, 0.7702373");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00136324, 0.00371685, 0.0101339, 0.02763, 0.0753326, 0.205393, 0.56");
                    values ("0.01838159822, 0.01872605974, 0.01942986294, 0.02043769986, 0.02112119302, 0.02040716148, 0.01624424511, 0.003509909712", \
                            "0.01813067692, 0.01834049881, 0.01881444206, 0.01966945903, 0.02061971221, 0.02041796065, 0.01666904426, 0.004157908842", \
                            "0.01803185556, 0.01815023676, 0.01842905995, 0.019010657, 0.01994723043, 0.02036755892, 0.0174178425, 0.005417907059", \
                            "0.01814921262, 0.01819253332, 0.01831259629, 0.0186263529, 0.01928284619, 0.02010835522, 0.01849603887, 0.007721903403", \
                            "0.01861450736, 0.01859662709, 0.01858042974, 0.01863570569, 0.01892229781, 0.0196079466, 0.01952743135, 0.0113938959", \
                            "0.0198523574, 0.01974591561, 0.01956015781, 0.01932581275, 0.01916924295, 0.019330729, 0.01988561422, 0.01591188048", \
                            "0.02291935831, 0.02264821371, 0.02215357537, 0.02146004899, 0.02067275636, 0.02002549751, 0.01989637732, 0.0194038469", \
                            "0.03001204082, 0.02948151062, 0.02843967169, 0.02687242378, 0.02500188755, 0.02302604145, 0.02139030959, 0.02066377127");
                }
                fall_power (energy_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00136324, 0.00371685, 0.0101339, 0.02763, 0.0753326, 0.205393, 0.56");
                    values ("-0.007807528063, -0.007453909034, -0.006750991119, -0.005964103375, -0.005491748059, -0.005299419875, -0.005229818793, -0.005204200186", \
                            "-0.008529445275, -0.008216479498, -0.007541443622, -0.00656166789, -0.005790818525, -0.00541895833, -0.005274117252, -0.005220634647", \
                            "-0.009013609992, -0.008806142286, -0.008299568465, -0.00734403886, -0.006293307632, -0.005645903318, -0.005361616193, -0.00525375559", \
                            "-0.009170463296, -0.009066081672, -0.008782959939, -0.008101624518, -0.007000223636, -0.006042427628, -0.00553063819, -0.005318035522", \
                            "-0.008873501739, -0.008869164149, -0.00880189855, -0.008501191414, -0.00771709506, -0.006623669932, -0.005825302914, -0.005437955513", \
                            "-0.007712290377, -0.007826248688, -0.008011325286, -0.008155506578, -0.007970037027, -0.007203727246, -0.006247448245, -0.005637152854", \
                            "-0.004628629338, -0.004913948372, -0.005466890709, -0.006258316025, -0.00697146166, -0.007128679918, -0.006563850157, -0.005868022842", \
                            "0.002563143932, 0.002053237451, 0.0009832431856, -0.0008127798517, -0.003045177098, -0.004951242372, -0.005843067519, -0.005760507801");
                }
            }
        }
    }
    cell (sky130_fd_sc_hd__a21oi_1) {
        /* width times height of the cell's SIZE in the kit's hd LEF */
        area : 5.0048;
        cell_leakage_power : 0.0015469443;
        leakage_power () {
            when : "!A1&!A2&!B1";
            value : 0.0002869902;
        }
        leakage_power () {
            when : "!A1&!A2&B1";
            value : 0.002727828;
        }
        leakage_power () {
            when : "!A1&A2&!B1";
            value : 0.000449919;
        }
        leakage_power () {
            when : "!A1&A2&B1";
            value : 0.0027279;
        }
        leakage_power () {
            when : "A1&!A2&!B1";
            value : 0.00044181;
        }
        leakage_power () {
            when : "A1&!A2&B1";
            value : 0.002727846;
        }
        leakage_power () {
            when : "A1&A2&!B1";
            value : 0.0002867652;
        }
        leakage_power () {
            when : "A1&A2&B1";
            value : 0.002726496;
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
            capacitance : 0.002028466667;
            rise_capacitance : 0.00202055;
            fall_capacitance : 0.002036383333;
        }
        pin (A2) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.001980930556;
            rise_capacitance : 0.001985888889;
            fall_capacitance : 0.001975972222;
        }
        pin (B1) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.002056391667;
            rise_capacitance : 0.002056427778;
            fall_capacitance : 0.002056355556;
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
                    values ("0.05005182, 0.05897635, 0.07612771, 0.109313, 0.1747851, 0.306018, 0.5709459, 1.107101", \
                            "0.05347474, 0.06226069, 0.07945587, 0.1130007, 0.1789774, 0.3106221, 0.5758323, 1.112172", \
                            "0.06225087, 0.07075463, 0.08764144, 0.1211379, 0.187491, 0.3196835, 0.5853312, 1.121953", \
                            "0.07993945, 0.0883183, 0.1048343, 0.1378756, 0.2040925, 0.3366593, 0.6028734, 1.139948", \
                            "0.108474, 0.119036, 0.1382077, 0.1720219, 0.2377489, 0.3701537, 0.6367543, 1.174413", \
                            "0.1522732, 0.1670535, 0.1924187, 0.2349714, 0.3070537, 0.4392689, 0.7058239, 1.24394", \
                            "0.2163206, 0.2387693, 0.2764776, 0.3363654, 0.429654, 0.5802296, 0.8482682, 1.386635", \
                            "0.319151, 0.3516988, 0.4067629, 0.4944899, 0.6273323, 0.8255857, 1.136173, 1.679718");
                }
                cell_fall (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.02255448, 0.02590861, 0.03224358, 0.04435636, 0.06794733, 0.1147781, 0.2088482, 0.3988075", \
                            "0.02588376, 0.02923052, 0.03559704, 0.04775146, 0.07137866, 0.1182337, 0.2123177, 0.4022863", \
                            "0.03342972, 0.03665985, 0.04288218, 0.05503507, 0.07872003, 0.1256215, 0.2197339, 0.4097189", \
                            "0.04452475, 0.04911614, 0.0571458, 0.07051599, 0.09407558, 0.1410031, 0.2351426, 0.4251451", \
                            "0.05725798, 0.06379046, 0.07528211, 0.0944017, 0.1246903, 0.1728861, 0.266929, 0.4568901", \
                            "0.0685915, 0.07795953, 0.09452822, 0.1222143, 0.165987, 0.2323851, 0.3326265, 0.5222071", \
                            "0.07025677, 0.0837407, 0.1077065, 0.1479425, 0.2117162, 0.3080892, 0.4495618, 0.6570939", \
                            "0.04321462, 0.06254979, 0.09706028, 0.1553137, 0.2481517, 0.3888294, 0.5944731, 0.8899918");
                }
                rise_transition (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.03291177, 0.04361338, 0.06528391, 0.1091118, 0.1977494, 0.3771567, 0.7404896, 1.476458", \
                            "0.03295251, 0.04363041, 0.06528878, 0.1091127, 0.1977497, 0.377157, 0.7404901, 1.476458", \
                            "0.03301842, 0.04366812, 0.06530101, 0.1091148, 0.1977508, 0.3771571, 0.7404904, 1.476459", \
                            "0.03483709, 0.04469347, 0.06555838, 0.1091381, 0.1977524, 0.3771582, 0.7404903, 1.476459", \
                            "0.04499288, 0.05451297, 0.07273467, 0.1125576, 0.1979102, 0.3771595, 0.7404916, 1.476459", \
                            "0.06488868, 0.07531599, 0.09527139, 0.1330919, 0.209492, 0.3790542, 0.7404929, 1.47646", \
                            "0.1039393, 0.116423, 0.1394505, 0.180928, 0.2569417, 0.4075417, 0.7464036, 1.476463", \
                            "0.1710302, 0.1865985, 0.2159876, 0.2676466, 0.3552744, 0.5095526, 0.8103782, 1.49102");
                }
                fall_transition (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.01715234, 0.0208796, 0.02835675, 0.04339295, 0.07382941, 0.1355918, 0.2608133, 0.5144836", \
                            "0.01688295, 0.02072611, 0.02829278, 0.04337633, 0.07382727, 0.1355916, 0.2608133, 0.5144836", \
                            "0.01851112, 0.02179221, 0.02868295, 0.04326461, 0.07381493, 0.1355911, 0.2608134, 0.5144834", \
                            "0.02526329, 0.02911954, 0.03585368, 0.0478915, 0.07512218, 0.1355871, 0.2608134, 0.5144837", \
                            "0.03697627, 0.04208742, 0.0508974, 0.06557408, 0.0897355, 0.1414143, 0.2608197, 0.5144835", \
                            "0.05676885, 0.06409924, 0.07646306, 0.09630839, 0.1274489, 0.1768584, 0.2771431, 0.5148474", \
                            "0.08864473, 0.09956932, 0.1178282, 0.1465095, 0.1897442, 0.2546133, 0.3552637, 0.553375", \
                            "0.1398862, 0.156369, 0.1838044, 0.2265046, 0.2896442, 0.3808746, 0.5142944, 0.7186761");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power (energy_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.008203012057, 0.008350855045, 0.008496776623, 0.008632617396, 0.008726041369, 0.008763860113, 0.008741239098, 0.008636344776", \
                            "0.008040596062, 0.008143350717, 0.008296238302, 0.008475837074, 0.008629021032, 0.008717239755, 0.008725038722, 0.008630944389", \
                            "0.007892635544, 0.007963223973, 0.008082433571, 0.008259116357, 0.008458560318, 0.008613739024, 0.008676617969, 0.008616543617", \
                            "0.007795272409, 0.007840588392, 0.007917786028, 0.008046174862, 0.008235178851, 0.008440757565, 0.008577796494, 0.008578742118", \
                            "0.007726492028, 0.007759441207, 0.007810880766, 0.007892811599, 0.008025295714, 0.008218634585, 0.008415073527, 0.008501339135", \
                            "0.007677365209, 0.007701835341, 0.007739576684, 0.007795065186, 0.007879489018, 0.008013427997, 0.008204647354, 0.008369933043", \
                            "0.007757005998, 0.007755320478, 0.007761363414, 0.00778173327, 0.007822956223, 0.00789515433, 0.008019593712, 0.008195320284", \
                            "0.008462210292, 0.008376011973, 0.008268366357, 0.008159891219, 0.008073132579, 0.008022028542, 0.008020825772, 0.008090892156");
                }
                fall_power (energy_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.0001375155084, -1.902728427e-05, -2.198956379e-06, 1.923131711e-05, 4.477544524e-05, 7.376798901e-05, 0.0001057727616, 0.0001389158486", \
                            "-0.0001519764849, -0.0001298401697, -9.900834881e-05, -6.389019467e-05, -2.8238529e-05, 7.07249936e-06, 4.185112526e-05, 7.65978318e-05", \
                            "-0.0003100895366, -0.0002670733906, -0.000218190971, -0.0001596763941, -0.0001016186745, -5.02816565e-05, -6.246190221e-06, 3.306167952e-05", \
                            "-0.0004725456957, -0.00041869379, -0.000355663424, -0.0002725470328, -0.0001857715365, -0.0001092868031, -4.772689719e-05, 1.670131895e-06", \
                            "-0.0005679670234, -0.0005277485004, -0.0004749296228, -0.0003904093851, -0.000282800921, -0.000177560389, -9.274589488e-05, -2.815340612e-05", \
                            "-0.0005072900144, -0.0004918504764, -0.0004742451389, -0.0004317029401, -0.0003517626565, -0.0002436603311, -0.0001388462983, -5.747799167e-05", \
                            "-0.0001224762615, -0.0001404482103, -0.0001750718863, -0.0002137935757, -0.0002337916843, -0.0002078404478, -0.0001394800132, -6.288573857e-05", \
                            "0.0009786238214, 0.0009142047512, 0.0008033147593, 0.0006373494437, 0.0004322852479, 0.0002394505283, 0.0001172298658, 7.547541581e-05");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.06746139, 0.0756709, 0.09197318, 0.1244105, 0.1894026, 0.3203834, 0.5852006, 1.12128", \
                            "0.07143039, 0.07971278, 0.09613958, 0.1287648, 0.1939554, 0.3250946, 0.5900276, 1.126226", \
                            "0.0804578, 0.08871258, 0.1051547, 0.1378925, 0.2032891, 0.3346555, 0.5997629, 1.136079", \
                            "0.09831244, 0.1064997, 0.1228397, 0.1555129, 0.2209672, 0.3525365, 0.617881, 1.15438", \
                            "0.1312876, 0.1404549, 0.1575981, 0.1901896, 0.2555513, 0.3871604, 0.6527135, 1.18946", \
                            "0.1841009, 0.1958961, 0.2176316, 0.2566071, 0.3255145, 0.4572395, 0.7229437, 1.259966", \
                            "0.2649396, 0.2821598, 0.313045, 0.3657296, 0.4530792, 0.5994981, 0.8663638, 1.403833", \
                            "0.3905549, 0.415713, 0.46094, 0.5375146, 0.6598596, 0.8502395, 1.155865, 1.697885");
                }
                cell_fall (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.02576289, 0.02907875, 0.0353945, 0.04749029, 0.07106978, 0.1178939, 0.2119597, 0.4019189", \
                            "0.02905342, 0.03237918, 0.03871676, 0.05083729, 0.07443625, 0.1212729, 0.2153468, 0.4053115", \
                            "0.03552288, 0.03882811, 0.04512182, 0.05727256, 0.08092915, 0.1278069, 0.2219044, 0.411882", \
                            "0.04587651, 0.04987259, 0.05714193, 0.07016907, 0.09400309, 0.1410103, 0.2351905, 0.4252147", \
                            "0.05968911, 0.06514421, 0.07482756, 0.09131559, 0.1191311, 0.1677468, 0.2622178, 0.4524093", \
                            "0.07366384, 0.08162123, 0.09572097, 0.1193516, 0.1570849, 0.2167802, 0.3168807, 0.5077172", \
                            "0.07957672, 0.09146652, 0.112557, 0.1478099, 0.2033828, 0.2873, 0.4137909, 0.6194757", \
                            "0.0585051, 0.07629522, 0.1079542, 0.1609727, 0.2443708, 0.3689382, 0.5494487, 0.8133365");
                }
                rise_transition (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.04634979, 0.05718337, 0.07902363, 0.1230558, 0.2119378, 0.3916201, 0.7552401, 1.491488", \
                            "0.04635732, 0.05718644, 0.07902494, 0.1230562, 0.2119381, 0.3916203, 0.7552401, 1.491487", \
                            "0.04636852, 0.05718968, 0.07902747, 0.1230573, 0.2119389, 0.3916205, 0.7552405, 1.491489", \
                            "0.04672297, 0.0573804, 0.07907579, 0.1230648, 0.2119401, 0.3916216, 0.7552408, 1.49149", \
                            "0.05453903, 0.0639995, 0.08375243, 0.1250706, 0.211985, 0.3916233, 0.755242, 1.491489", \
                            "0.07384211, 0.08425776, 0.1042728, 0.1422245, 0.2214131, 0.392927, 0.7552441, 1.491491", \
                            "0.112487, 0.1247607, 0.1475413, 0.1890721, 0.2656901, 0.4190523, 0.7603618, 1.491494", \
                            "0.1784762, 0.1948012, 0.2243992, 0.2756945, 0.3631732, 0.5181245, 0.8217448, 1.50513");
                }
                fall_transition (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.01708389, 0.02083334, 0.02832778, 0.04338075, 0.07382692, 0.1355916, 0.2608134, 0.5144834", \
                            "0.01697828, 0.02076056, 0.02829426, 0.04337151, 0.07382561, 0.1355914, 0.2608134, 0.5144837", \
                            "0.01777367, 0.0213152, 0.02853724, 0.04333284, 0.07381798, 0.1355911, 0.2608133, 0.5144836", \
                            "0.02235949, 0.0257806, 0.03246994, 0.04587454, 0.0746947, 0.1355913, 0.2608133, 0.5144837", \
                            "0.03224, 0.03616784, 0.04350946, 0.05716183, 0.08319238, 0.1392133, 0.2609483, 0.5144835", \
                            "0.05015011, 0.05536627, 0.06475483, 0.0810393, 0.1092882, 0.1612286, 0.270941, 0.5151787", \
                            "0.08079753, 0.08822653, 0.1013647, 0.1233135, 0.1587282, 0.2169122, 0.3210078, 0.5387397", \
                            "0.1324611, 0.1433979, 0.1625786, 0.1940817, 0.2430863, 0.3179523, 0.4369338, 0.6465139");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power (energy_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.01041109006, 0.01060393175, 0.01063638135, 0.01067147616, 0.01070280015, 0.01071883891, 0.01069765789, 0.01060734356", \
                            "0.01046110877, 0.0104898654, 0.010536787, 0.0105935358, 0.01064753979, 0.01068211853, 0.01067353751, 0.01058214318", \
                            "0.01034819423, 0.01037635665, 0.01042488025, 0.01049435505, 0.01057211903, 0.01063441777, 0.01064995674, 0.01057674239", \
                            "0.01026665309, 0.01029117912, 0.01032809273, 0.01039067354, 0.01047563753, 0.01056439626, 0.01061467522, 0.01057134087", \
                            "0.01021364076, 0.01023730185, 0.01026453147, 0.01030931033, 0.01037987443, 0.01047349325, 0.01055779221, 0.01056053785", \
                            "0.01017525985, 0.01020005363, 0.0102224051, 0.01025692375, 0.01030912773, 0.01038474672, 0.01047930602, 0.01053533171", \
                            "0.01021908029, 0.01023638408, 0.01024586525, 0.0102637514, 0.01029345465, 0.01034009298, 0.01041017242, 0.01049211894", \
                            "0.0107611679, 0.01073697867, 0.01068273933, 0.0106150886, 0.01054921044, 0.01050026685, 0.01048088438, 0.01050109085");
                }
                fall_power (energy_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("-9.417930297e-06, -2.126406634e-06, 1.022222709e-05, 2.744914988e-05, 4.972915003e-05, 7.655322336e-05, 0.0001069971843, 0.0001393771451", \
                            "-0.0001043755793, -9.052671176e-05, -6.964723208e-05, -4.455229622e-05, -1.668700641e-05, 1.33152896e-05, 4.531639387e-05, 7.814725429e-05", \
                            "-0.0002247835586, -0.0001953521064, -0.0001613092142, -0.0001197030414, -7.675561151e-05, -3.667220374e-05, 8.006246103e-07, 3.667667349e-05", \
                            "-0.0003598819797, -0.0003179120949, -0.0002700198501, -0.0002080357184, -0.0001430357439, -8.358786492e-05, -3.38671312e-05, 8.913170133e-06", \
                            "-0.0004711640814, -0.0004317218158, -0.0003844056651, -0.0003123758802, -0.0002246237233, -0.0001405141014, -7.096423121e-05, -1.580767885e-05", \
                            "-0.0005025464707, -0.0004757531973, -0.0004443258281, -0.0003889391526, -0.0003057774637, -0.0002060642229, -0.0001148443078, -4.336015336e-05", \
                            "-0.0003382946746, -0.0003326390251, -0.00033097495, -0.0003197931888, -0.0002871043276, -0.0002234912839, -0.0001392874275, -6.047826769e-05", \
                            "0.0003823110777, 0.000347099813, 0.0002859848376, 0.0002006516035, 0.0001054590567, 2.975911743e-05, 6.372742377e-07, 1.475258758e-05");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.05313736, 0.06167472, 0.07849228, 0.1115812, 0.1771895, 0.3086266, 0.5737274, 1.109987", \
                            "0.0558354, 0.06434184, 0.08117774, 0.1144387, 0.1803889, 0.3121996, 0.5775934, 1.114053", \
                            "0.06349904, 0.07187984, 0.08855798, 0.1217386, 0.187846, 0.320045, 0.585857, 1.122636", \
                            "0.08145848, 0.08963856, 0.1060476, 0.1389038, 0.2047768, 0.3370697, 0.6032751, 1.14049", \
                            "0.1165065, 0.126454, 0.144271, 0.1765126, 0.2418232, 0.3736773, 0.6398668, 1.177442", \
                            "0.1692145, 0.1834462, 0.2088081, 0.251505, 0.3203648, 0.4512423, 0.7166758, 1.254048", \
                            "0.2495401, 0.2697618, 0.306044, 0.3672897, 0.4646947, 0.6134154, 0.8770518, 1.413076", \
                            "0.3789657, 0.4065839, 0.4568452, 0.5432672, 0.682617, 0.8950985, 1.209382, 1.742843");
                }
                cell_fall (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.01169474, 0.01358856, 0.01719235, 0.02417339, 0.03802401, 0.06587044, 0.1221553, 0.2361013", \
                            "0.01526044, 0.01739416, 0.02104068, 0.02809618, 0.04201434, 0.06990897, 0.1262219, 0.2401838", \
                            "0.0196858, 0.02290622, 0.02814132, 0.03614221, 0.05010532, 0.07805001, 0.1343993, 0.2483825", \
                            "0.02429164, 0.02909922, 0.03694494, 0.04893995, 0.06655934, 0.0947268, 0.1510797, 0.2650738", \
                            "0.0274454, 0.03459199, 0.04630035, 0.06425804, 0.09048452, 0.1279573, 0.1853795, 0.2992745", \
                            "0.02493141, 0.03556142, 0.05298888, 0.07977884, 0.1189437, 0.1744986, 0.2526259, 0.3696706", \
                            "0.006704409, 0.02248502, 0.04841858, 0.08834582, 0.1467881, 0.2295888, 0.3450931, 0.5061418", \
                            "-0.04897453, -0.02599821, 0.01220564, 0.07149491, 0.15862, 0.282209, 0.4541676, 0.69189");
                }
                rise_transition (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.04630766, 0.05715968, 0.07901595, 0.1230544, 0.2119372, 0.39162, 0.7552401, 1.491489", \
                            "0.04628193, 0.05714386, 0.07901179, 0.1230543, 0.2119377, 0.3916199, 0.75524, 1.491489", \
                            "0.04613378, 0.05706309, 0.07898894, 0.1230532, 0.2119382, 0.3916204, 0.75524, 1.491488", \
                            "0.04796923, 0.05791822, 0.07881762, 0.1230104, 0.2119391, 0.391621, 0.7552405, 1.491489", \
                            "0.06300159, 0.07128476, 0.08855237, 0.1268418, 0.211812, 0.3916226, 0.7552412, 1.49149", \
                            "0.08635282, 0.09884536, 0.1206858, 0.1563127, 0.2275163, 0.3930015, 0.7552441, 1.491491", \
                            "0.1253344, 0.1427379, 0.1724187, 0.2204622, 0.2965896, 0.434019, 0.7610315, 1.491494", \
                            "0.1831158, 0.2079324, 0.2506493, 0.319335, 0.4237462, 0.5810032, 0.8546702, 1.507417");
                }
                fall_transition (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.008285347, 0.01083511, 0.01568811, 0.02490875, 0.04305382, 0.07957751, 0.1535027, 0.3032311", \
                            "0.009657738, 0.01167627, 0.01596657, 0.02490943, 0.04305442, 0.07957778, 0.1535027, 0.3032311", \
                            "0.01550336, 0.01698681, 0.01982409, 0.02692702, 0.04334503, 0.07957793, 0.1535028, 0.3032312", \
                            "0.02490795, 0.02672276, 0.03030514, 0.03688549, 0.04957894, 0.08107991, 0.1535031, 0.3032315", \
                            "0.04033685, 0.04277799, 0.04754151, 0.05620176, 0.07090123, 0.0961253, 0.1579048, 0.3032317", \
                            "0.06566075, 0.06906393, 0.07575745, 0.0878371, 0.1079919, 0.1399523, 0.1912429, 0.3139531", \
                            "0.1077309, 0.1124815, 0.122013, 0.1393671, 0.1681193, 0.2128377, 0.2804831, 0.3850644", \
                            "0.1785874, 0.1852792, 0.1989853, 0.224198, 0.2660004, 0.3304286, 0.4260431, 0.5666722");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power (energy_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.008176750894, 0.008353952268, 0.008446180206, 0.008555759683, 0.008654945043, 0.008719406557, 0.008723071134, 0.008634568134", \
                            "0.008121993364, 0.008175716101, 0.008270230039, 0.008400059515, 0.008539924871, 0.008647766377, 0.008687250945, 0.008623767938", \
                            "0.007972431088, 0.008015569709, 0.008092749648, 0.008214299127, 0.008373424484, 0.008528245986, 0.008619570545, 0.008594967528", \
                            "0.007888928474, 0.007920024801, 0.007969574769, 0.008056618279, 0.00819234364, 0.008363545147, 0.008508149704, 0.008540966677", \
                            "0.007901887111, 0.007923424716, 0.007943940681, 0.007986416244, 0.008068141761, 0.008200643376, 0.00836144794, 0.008456364914", \
                            "0.008075890095, 0.00807908508, 0.008069432843, 0.008063812117, 0.008076417448, 0.008129899306, 0.008237964236, 0.00835736126", \
                            "0.008569696554, 0.008548068508, 0.00849784401, 0.008427944836, 0.008347669429, 0.008281990489, 0.008265675662, 0.00831415357", \
                            "0.009785712085, 0.009716742419, 0.009595273568, 0.009423151749, 0.009201395249, 0.008947074633, 0.008705937812, 0.008539135784");
                }
                fall_power (energy_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("-0.00151731582, -0.001402044676, -0.001284035089, -0.001192966293, -0.001134328469, -0.001102302601, -0.001086139883, -0.001076910317", \
                            "-0.001675092284, -0.001541231921, -0.00137773632, -0.0012337097, -0.001133180466, -0.001073297801, -0.001041473285, -0.001025706121", \
                            "-0.001869446148, -0.001741646639, -0.001555696065, -0.001354784051, -0.001195533374, -0.001092004229, -0.001032884502, -0.001001991939", \
                            "-0.002043093513, -0.001947154184, -0.001784319301, -0.001560464648, -0.001337254737, -0.001171114388, -0.001067746845, -0.001010226811", \
                            "-0.00210674397, -0.00206122286, -0.001964491319, -0.001787984107, -0.001548990382, -0.001318882141, -0.001153101543, -0.00105235945", \
                            "-0.001959292515, -0.001966529607, -0.001955280279, -0.001890301433, -0.001734921895, -0.001507165335, -0.001288014125, -0.001131609321", \
                            "-0.001408655884, -0.001474043826, -0.001561139609, -0.001644006107, -0.001669723649, -0.001585444624, -0.001408681729, -0.001225745698", \
                            "-5.016428816e-06, -0.0001449708143, -0.0003615923147, -0.0006470321553, -0.0009482824012, -0.001175819374, -0.001253782776, -0.001196215387");
                }
            }
        }
    }
}
