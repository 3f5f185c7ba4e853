/* clvtbench NLDM, run reference-23ac21e1e68b */
library (clvtbench__tt_095C_1v50) {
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
    nom_voltage : 1.5;
    nom_temperature : 95;
    operating_conditions (tt_095C_1v50) {
        process : 1;
        voltage : 1.5;
        temperature : 95;
    }
    default_operating_conditions : tt_095C_1v50;
    voltage_map (VPWR, 1.5);
    voltage_map (VPB, 1.5);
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
        cell_leakage_power : 0.02541795;
        leakage_power () {
            when : "!A";
            value : 0.03158595;
        }
        leakage_power () {
            when : "A";
            value : 0.01924995;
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
            capacitance : 0.0081229;
            rise_capacitance : 0.008124466667;
            fall_capacitance : 0.008121333333;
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
                    values ("0.01714785, 0.0197473, 0.02635366, 0.0427328, 0.08475045, 0.197251, 0.5029564, 1.335997", \
                            "0.02193854, 0.02434246, 0.03067275, 0.04701031, 0.08933181, 0.2021125, 0.5079617, 1.341093", \
                            "0.03169402, 0.03458756, 0.04061116, 0.05660322, 0.09900124, 0.212118, 0.5182059, 1.351462", \
                            "0.04547776, 0.04996984, 0.05957807, 0.07744248, 0.1194932, 0.2327915, 0.5392007, 1.372653", \
                            "0.06528354, 0.07237903, 0.08750314, 0.1154396, 0.1626528, 0.2756512, 0.5822926, 1.416025", \
                            "0.09315967, 0.1042375, 0.1280129, 0.1719782, 0.2442139, 0.3645361, 0.6709074, 1.50486", \
                            "0.1335484, 0.1500472, 0.1861809, 0.254533, 0.3677186, 0.5419242, 0.8533835, 1.687002", \
                            "0.1964693, 0.2197447, 0.271905, 0.3742175, 0.5494951, 0.8214484, 1.228724, 2.060888");
                }
                cell_fall (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00136324, 0.00371685, 0.0101339, 0.02763, 0.0753326, 0.205393, 0.56");
                    values ("0.0113444, 0.01258534, 0.01571883, 0.0234177, 0.04327276, 0.09669158, 0.2420318, 0.6381731", \
                            "0.01526762, 0.01673767, 0.01987985, 0.02768861, 0.04769506, 0.1012004, 0.2465755, 0.6427359", \
                            "0.02061369, 0.0228164, 0.02762352, 0.03669045, 0.05681675, 0.1104413, 0.2558755, 0.6520624", \
                            "0.02765937, 0.03099744, 0.03826736, 0.0520751, 0.0757326, 0.1294212, 0.2749248, 0.6711455", \
                            "0.03605464, 0.04122245, 0.05238791, 0.07341544, 0.1090953, 0.1685364, 0.313988, 0.7102157", \
                            "0.04363452, 0.0517659, 0.0692292, 0.1017584, 0.1561607, 0.2429614, 0.3942814, 0.7902794", \
                            "0.04459569, 0.05731376, 0.08468348, 0.1355734, 0.2196983, 0.3514471, 0.5569145, 0.9546166", \
                            "0.02683768, 0.04604349, 0.08790796, 0.166874, 0.2980299, 0.5008769, 0.8106587, 1.292944");
                }
                rise_transition (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00136324, 0.00371685, 0.0101339, 0.02763, 0.0753326, 0.205393, 0.56");
                    values ("0.009652458, 0.01256062, 0.02047892, 0.04205078, 0.1008348, 0.2610788, 0.6979619, 1.889107", \
                            "0.009655058, 0.01256323, 0.02048123, 0.04205223, 0.1008357, 0.2610792, 0.6979619, 1.889107", \
                            "0.013156, 0.01502049, 0.02131112, 0.0420541, 0.1008371, 0.2610793, 0.697962, 1.889107", \
                            "0.02144557, 0.02428402, 0.0300846, 0.04556056, 0.1008374, 0.2610795, 0.697962, 1.889107", \
                            "0.03467352, 0.03885745, 0.04772789, 0.06465683, 0.1075556, 0.2610796, 0.697962, 1.889106", \
                            "0.05659388, 0.06323098, 0.07697308, 0.1017652, 0.144044, 0.2695475, 0.6979621, 1.889107", \
                            "0.09094745, 0.1014847, 0.1236558, 0.1629566, 0.2256194, 0.3330377, 0.7038606, 1.889107", \
                            "0.146252, 0.1617146, 0.1958379, 0.2592561, 0.3589009, 0.5086942, 0.8031174, 1.889248");
                }
                fall_transition (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00136324, 0.00371685, 0.0101339, 0.02763, 0.0753326, 0.205393, 0.56");
                    values ("0.00416396, 0.005399786, 0.00891127, 0.0184935, 0.04462934, 0.1158865, 0.3101659, 0.8398631", \
                            "0.005327978, 0.006215407, 0.00913946, 0.01849524, 0.04463013, 0.1158869, 0.3101659, 0.8398631", \
                            "0.008513605, 0.009881531, 0.01293921, 0.0200758, 0.04463061, 0.115887, 0.310166, 0.8398631", \
                            "0.01404459, 0.0160323, 0.02034027, 0.02884911, 0.04836436, 0.1158872, 0.3101659, 0.8398633", \
                            "0.02385573, 0.02686373, 0.03319258, 0.04516888, 0.06685187, 0.121639, 0.3101662, 0.8398632", \
                            "0.04114771, 0.04584576, 0.05548472, 0.072954, 0.1031766, 0.1561604, 0.3159018, 0.8398636", \
                            "0.07148536, 0.0788958, 0.09401914, 0.1205697, 0.1641565, 0.2372869, 0.3733581, 0.8419124", \
                            "0.1245639, 0.1359961, 0.1598325, 0.2017941, 0.2677131, 0.372039, 0.5470936, 0.9257131");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00136324, 0.00371685, 0.0101339, 0.02763, 0.0753326, 0.205393, 0.56");
                    values ("0.0130541975, 0.01334930622, 0.0138880831, 0.01450716896, 0.01478743967, 0.01413012828, 0.01113069747, 0.002198863588", \
                            "0.01281568073, 0.01301270519, 0.01342428209, 0.01405881798, 0.01457173869, 0.01419612727, 0.01140669643, 0.00257686253", \
                            "0.01267508418, 0.01279790268, 0.01306892964, 0.01357596575, 0.0142220866, 0.01426212517, 0.01189719429, 0.003326860366", \
                            "0.01264545562, 0.01271089813, 0.0128679248, 0.01319811056, 0.01376848179, 0.0142276208, 0.0126591899, 0.004715855934", \
                            "0.01279267391, 0.01281079018, 0.01286536641, 0.0130230512, 0.01338117113, 0.01396511095, 0.01352168084, 0.007034846851", \
                            "0.01324390656, 0.01321592593, 0.01317495143, 0.01315683469, 0.01325890193, 0.01361108899, 0.01400016122, 0.01018782822", \
                            "0.01439769829, 0.01430039985, 0.01412502429, 0.01388505521, 0.01365696805, 0.01360354818, 0.01388911637, 0.0130302893", \
                            "0.01716275376, 0.0169454504, 0.01653247353, 0.01592080128, 0.01518930756, 0.0144929765, 0.01410952886, 0.01416719959");
                }
                fall_power (energy_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00136324, 0.00371685, 0.0101339, 0.02763, 0.0753326, 0.205393, 0.56");
                    values ("-0.005145232236, -0.004851528599, -0.004362319001, -0.00388335508, -0.003629227885, -0.003532830349, -0.003498995585, -0.003485940708", \
                            "-0.005661799306, -0.005403725132, -0.004884635515, -0.004227891499, -0.003786384285, -0.003592861774, -0.003521377024, -0.003494792153", \
                            "-0.006089466579, -0.005896687964, -0.005455883543, -0.00473036482, -0.00406618245, -0.003710284702, -0.003566289971, -0.003509105109", \
                            "-0.006331225924, -0.006213897965, -0.00591955383, -0.005306280709, -0.004503904331, -0.003927596339, -0.003652141012, -0.003544316162", \
                            "-0.006325519022, -0.006277536977, -0.006134138304, -0.005758826143, -0.0050445465, -0.00428128081, -0.003814544351, -0.003607313558", \
                            "-0.005951449367, -0.005969123404, -0.005972665486, -0.005865809885, -0.005466038, -0.004738221735, -0.004080224424, -0.003721774911", \
                            "-0.004830978752, -0.004930193832, -0.005109252099, -0.005322468996, -0.005383591565, -0.005050042294, -0.004406365547, -0.003896345982", \
                            "-0.002051970689, -0.002269596422, -0.002705321395, -0.003384742059, -0.004136021686, -0.004596028673, -0.00448182353, -0.004042672223");
                }
            }
        }
    }
    cell (sky130_fd_sc_hd__a21oi_1) {
        /* width times height of the cell's SIZE in the kit's hd LEF */
        area : 5.0048;
        cell_leakage_power : 0.007769709375;
        leakage_power () {
            when : "!A1&!A2&!B1";
            value : 0.008986125;
        }
        leakage_power () {
            when : "!A1&!A2&B1";
            value : 0.00481245;
        }
        leakage_power () {
            when : "!A1&A2&!B1";
            value : 0.01579305;
        }
        leakage_power () {
            when : "!A1&A2&B1";
            value : 0.00481245;
        }
        leakage_power () {
            when : "A1&!A2&!B1";
            value : 0.014149005;
        }
        leakage_power () {
            when : "A1&!A2&B1";
            value : 0.00481248;
        }
        leakage_power () {
            when : "A1&A2&!B1";
            value : 0.00720843;
        }
        leakage_power () {
            when : "A1&A2&B1";
            value : 0.001583685;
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
            capacitance : 0.002005993333;
            rise_capacitance : 0.001996266667;
            fall_capacitance : 0.00201572;
        }
        pin (A2) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.001959236667;
            rise_capacitance : 0.001966353333;
            fall_capacitance : 0.00195212;
        }
        pin (B1) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00203099;
            rise_capacitance : 0.002031013333;
            fall_capacitance : 0.002030966667;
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
                    values ("0.06798786, 0.0796421, 0.102029, 0.1456795, 0.2324839, 0.4071039, 0.760079, 1.474668", \
                            "0.07123986, 0.08295072, 0.1056668, 0.1498551, 0.2371456, 0.4121174, 0.7653143, 1.480073", \
                            "0.08002744, 0.0915085, 0.1141564, 0.1586755, 0.2465755, 0.422093, 0.7756694, 1.490671", \
                            "0.09913869, 0.1103023, 0.1325219, 0.1768199, 0.2650305, 0.4411935, 0.7953509, 1.51074", \
                            "0.1338321, 0.1465404, 0.1690128, 0.2127615, 0.3006372, 0.4770889, 0.8319057, 1.547892", \
                            "0.185742, 0.2026942, 0.2325314, 0.2838479, 0.3727718, 0.5489625, 0.9041299, 1.620824", \
                            "0.2592836, 0.2853602, 0.3291461, 0.3994687, 0.5117966, 0.6964629, 1.051818, 1.769083", \
                            "0.3554518, 0.3971638, 0.4663507, 0.5736618, 0.7331933, 0.9733185, 1.354357, 2.072808");
                }
                cell_fall (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.03369046, 0.0386378, 0.04809343, 0.06632662, 0.1020227, 0.1730325, 0.3157419, 0.603926", \
                            "0.03729819, 0.04226468, 0.05177172, 0.07005653, 0.1057927, 0.1768283, 0.3195538, 0.6077515", \
                            "0.04522431, 0.05020801, 0.05978653, 0.07816996, 0.1139966, 0.1850949, 0.3278583, 0.6160794", \
                            "0.0621006, 0.06747007, 0.07694251, 0.09526089, 0.1311926, 0.2023912, 0.3452214, 0.6334817", \
                            "0.08682365, 0.0945064, 0.1079746, 0.1303328, 0.1669555, 0.238154, 0.3810298, 0.6693264", \
                            "0.119535, 0.1307055, 0.1503475, 0.1829356, 0.2341695, 0.3121632, 0.4547557, 0.7429406", \
                            "0.1588411, 0.1753593, 0.2044643, 0.2527335, 0.3282463, 0.4412843, 0.6070072, 0.8943214", \
                            "0.1969766, 0.221608, 0.2651444, 0.3374582, 0.4503294, 0.6179194, 0.859642, 1.205919");
                }
                rise_transition (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.0439331, 0.05816647, 0.08696514, 0.1451929, 0.2629551, 0.5013212, 0.9840649, 1.961913", \
                            "0.04396975, 0.05817941, 0.08696854, 0.1451937, 0.2629556, 0.5013214, 0.9840649, 1.961914", \
                            "0.04400701, 0.05820068, 0.08697521, 0.1451954, 0.2629565, 0.5013216, 0.9840653, 1.961914", \
                            "0.04427119, 0.05833227, 0.08701125, 0.1452, 0.262958, 0.5013227, 0.9840657, 1.961914", \
                            "0.05203082, 0.06423271, 0.09025991, 0.1456224, 0.2629627, 0.5013239, 0.9840669, 1.961915", \
                            "0.07369956, 0.08717984, 0.1128235, 0.1611806, 0.268304, 0.5013333, 0.9840685, 1.961915", \
                            "0.1172355, 0.1328652, 0.1618503, 0.2144771, 0.3104837, 0.5191818, 0.9842057, 1.961918", \
                            "0.2020819, 0.221764, 0.2573999, 0.319158, 0.4260704, 0.6184573, 1.029693, 1.96349");
                }
                fall_transition (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.02561637, 0.03131329, 0.04273863, 0.06571146, 0.1121345, 0.2061484, 0.3965296, 0.7819949", \
                            "0.02556213, 0.03128273, 0.04272374, 0.06570659, 0.1121336, 0.206148, 0.3965296, 0.7819955", \
                            "0.02523024, 0.03096123, 0.04261767, 0.06568756, 0.1121322, 0.2061476, 0.3965297, 0.7819953", \
                            "0.03018115, 0.03483244, 0.0447652, 0.06613865, 0.1121074, 0.206147, 0.3965294, 0.7819954", \
                            "0.04295703, 0.04914832, 0.05996983, 0.07815774, 0.1172646, 0.2062614, 0.3965293, 0.7819958", \
                            "0.06593753, 0.0744501, 0.08891109, 0.1125156, 0.150613, 0.2238993, 0.3981558, 0.7819955", \
                            "0.1054432, 0.1179956, 0.1388473, 0.171611, 0.2218071, 0.2997724, 0.442444, 0.7877986", \
                            "0.1714326, 0.1907617, 0.2224505, 0.2709366, 0.3420217, 0.4462322, 0.6047217, 0.8875733");
                }
            }
            internal_power () {
                related_pin : "A1";
                rise_power (energy_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.005838701125, 0.005915273035, 0.005987954015, 0.006047666008, 0.006085340025, 0.00609747051, 0.006077646254, 0.006020897171", \
                            "0.005726992779, 0.005798482586, 0.005892403564, 0.005985565539, 0.006053389524, 0.00608681998, 0.006079445704, 0.006016396607", \
                            "0.005611402062, 0.005669706544, 0.005760792536, 0.005875164516, 0.005980938482, 0.006048568903, 0.006065644595, 0.006017895475", \
                            "0.005526905473, 0.005566564335, 0.005633380353, 0.005736562364, 0.005863186345, 0.005972816748, 0.006028892401, 0.006008893248", \
                            "0.005468942143, 0.00549610465, 0.005540405687, 0.005612117839, 0.005721882017, 0.005853862465, 0.005956888102, 0.00598188891", \
                            "0.005425435167, 0.005446490845, 0.005478461558, 0.005526323299, 0.005600522445, 0.005713003431, 0.005843929396, 0.005926380184", \
                            "0.005406176673, 0.005419894797, 0.005441844847, 0.005474555573, 0.005522503352, 0.005596283616, 0.005708610513, 0.00583036233", \
                            "0.005541661032, 0.0055286454, 0.005516799294, 0.005513178138, 0.005523668208, 0.005553795059, 0.005614069657, 0.005716323124");
                }
                fall_power (energy_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.000230837382, 0.000103400446, 0.0001161452322, 0.0001336531876, 0.0001564612436, 0.0001832340793, 0.0002136556869, 0.0002427241553", \
                            "2.724179235e-05, 3.869700397e-05, 5.819253667e-05, 8.209063665e-05, 0.0001090509876, 0.0001382386697, 0.0001684300253, 0.0001990509923", \
                            "-7.223396952e-05, -4.740073582e-05, -1.475260536e-05, 2.356797133e-05, 6.240995723e-05, 9.896308059e-05, 0.0001337096309, 0.0001661065948", \
                            "-0.000190232816, -0.0001483458873, -0.0001043757006, -4.891807536e-05, 9.467913487e-06, 6.183025694e-05, 0.0001057422472, 0.0001430896556", \
                            "-0.0002866456154, -0.0002446486586, -0.0001983747845, -0.0001317778058, -5.453139623e-05, 1.716380801e-05, 7.646305752e-05, 0.0001236000716", \
                            "-0.0003080598536, -0.0002800413733, -0.0002510254706, -0.0001985597382, -0.0001211453985, -3.405604806e-05, 4.175952496e-05, 0.0001014930614", \
                            "-0.0001874290472, -0.0001781339431, -0.0001773023023, -0.0001659948565, -0.0001306719326, -6.534288442e-05, 1.33180249e-05, 8.144423745e-05", \
                            "0.0002278961281, 0.000212919178, 0.0001751441104, 0.0001234910556, 7.106420217e-05, 4.352412338e-05, 5.813651567e-05, 0.0001000059369");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.08912392, 0.1000406, 0.121723, 0.164931, 0.2515726, 0.4262157, 0.7792783, 1.493911", \
                            "0.09316457, 0.1042058, 0.1260542, 0.1694593, 0.2562775, 0.4310499, 0.7842102, 1.498985", \
                            "0.1025331, 0.1136081, 0.1355944, 0.1792159, 0.2662921, 0.4412864, 0.7946032, 1.509499", \
                            "0.1218552, 0.1328822, 0.1548274, 0.1985364, 0.2858325, 0.4611117, 0.8146711, 1.529729", \
                            "0.1589792, 0.1699677, 0.1917954, 0.2353667, 0.3226754, 0.4981691, 0.852024, 1.567334", \
                            "0.2202525, 0.2344837, 0.2608859, 0.3083812, 0.3957789, 0.5713411, 0.9254573, 1.641104", \
                            "0.3127456, 0.3330836, 0.3696242, 0.4326331, 0.5387517, 0.7198679, 1.074477, 1.790598", \
                            "0.4419215, 0.4736992, 0.5298506, 0.6230901, 0.7704982, 1.00202, 1.378073, 2.095665");
                }
                cell_fall (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.03812054, 0.04303119, 0.05246884, 0.07068608, 0.1063704, 0.1773732, 0.3200802, 0.6082743", \
                            "0.04226604, 0.04719842, 0.05666416, 0.07490808, 0.110613, 0.1816287, 0.3243435, 0.6125359", \
                            "0.05006295, 0.05501816, 0.06453553, 0.08284521, 0.1186067, 0.1896602, 0.3323981, 0.6206046", \
                            "0.06521768, 0.07044788, 0.08003417, 0.09838599, 0.1342736, 0.2054267, 0.3482261, 0.6364692", \
                            "0.08990981, 0.09639133, 0.1081702, 0.129048, 0.1659672, 0.2373729, 0.3803518, 0.6686989", \
                            "0.126364, 0.1354943, 0.1517048, 0.1792073, 0.2249474, 0.302192, 0.4457575, 0.7344441", \
                            "0.1737248, 0.187608, 0.2120965, 0.2527873, 0.3169429, 0.4165352, 0.5777528, 0.8682996", \
                            "0.2248936, 0.2467291, 0.2851663, 0.3485305, 0.4464446, 0.5909502, 0.8036043, 1.136953");
                }
                rise_transition (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.05983147, 0.07425425, 0.1033216, 0.1618912, 0.2800717, 0.5189141, 1.002159, 1.980512", \
                            "0.05983718, 0.07425463, 0.1033215, 0.1618918, 0.2800718, 0.5189142, 1.002161, 1.980511", \
                            "0.05984456, 0.07425392, 0.103321, 0.1618919, 0.2800722, 0.5189144, 1.002161, 1.980513", \
                            "0.05989634, 0.07428569, 0.1033237, 0.1618916, 0.2800728, 0.5189151, 1.002162, 1.980514", \
                            "0.06376254, 0.07711792, 0.1045881, 0.161985, 0.2800738, 0.5189154, 1.002163, 1.980513", \
                            "0.08404977, 0.09743151, 0.1226154, 0.1737438, 0.2837049, 0.5189189, 1.002163, 1.980515", \
                            "0.1259125, 0.141462, 0.1704461, 0.2234089, 0.3212841, 0.5342267, 1.002204, 1.980516", \
                            "0.208085, 0.2279267, 0.2636764, 0.3258691, 0.4338947, 0.6279663, 1.044675, 1.981748");
                }
                fall_transition (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.02555855, 0.03127387, 0.04271499, 0.0657025, 0.1121329, 0.206148, 0.3965297, 0.7819948", \
                            "0.02553585, 0.03125846, 0.0427073, 0.06569953, 0.1121323, 0.206148, 0.3965298, 0.7819933", \
                            "0.02536973, 0.03113977, 0.04265471, 0.06568825, 0.112131, 0.2061474, 0.3965294, 0.7819933", \
                            "0.02784848, 0.03305885, 0.0438136, 0.06600131, 0.1121163, 0.2061473, 0.3965298, 0.7819958", \
                            "0.03655518, 0.04207712, 0.05264342, 0.07276387, 0.1153436, 0.2063763, 0.3965294, 0.7819954", \
                            "0.05454257, 0.06113491, 0.07324699, 0.09519206, 0.1355963, 0.2173878, 0.3981682, 0.7819947", \
                            "0.08868962, 0.09757964, 0.1133043, 0.1400033, 0.1852423, 0.2659381, 0.4261353, 0.7871773", \
                            "0.1509897, 0.1639409, 0.1863281, 0.2226644, 0.27972, 0.3717259, 0.5329525, 0.8509255");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power (energy_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.007271411125, 0.00737382586, 0.007389401872, 0.007407563891, 0.007426937913, 0.007441318384, 0.007433644099, 0.00739639498", \
                            "0.007297310604, 0.007312700366, 0.007338206371, 0.007368113381, 0.007397087391, 0.007418217851, 0.007416843559, 0.007372394435", \
                            "0.007221184843, 0.007240774292, 0.007274320295, 0.007316962297, 0.007360786295, 0.00739496674, 0.007404392434, 0.007366393301", \
                            "0.007156188221, 0.007176122083, 0.00720689309, 0.007254110096, 0.007310834089, 0.007362864521, 0.007389690198, 0.007364891051", \
                            "0.007112219892, 0.007131777484, 0.007154748554, 0.007193205659, 0.007249929729, 0.007315610165, 0.00736538583, 0.007363386665", \
                            "0.007082228001, 0.00710389821, 0.007122414089, 0.007152096059, 0.007196520266, 0.007258451175, 0.007325477049, 0.007355877869", \
                            "0.007069584038, 0.007090666147, 0.007106061539, 0.007129877691, 0.00716395088, 0.007211181398, 0.007274608254, 0.007334859942", \
                            "0.007163742382, 0.007174274969, 0.007173859437, 0.00717754404, 0.007188964911, 0.007211742408, 0.007248917412, 0.007303320852");
                }
                fall_power (energy_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.0001071083905, 0.0001124594022, 0.0001229611585, 0.0001385483541, 0.0001594852945, 0.0001848235015, 0.0002133853453, 0.000246172762", \
                            "5.24327652e-05, 6.033904903e-05, 7.44744027e-05, 9.254949517e-05, 0.0001154790328, 0.0001418684377, 0.0001703570804, 0.0001994604963", \
                            "-2.006684276e-05, -2.96875049e-06, 1.922507694e-05, 4.666150895e-05, 7.625868704e-05, 0.000106906286, 0.0001377640253, 0.0001677414892", \
                            "-0.0001092474404, -7.900165648e-05, -4.749583376e-05, -7.27268036e-06, 3.631200911e-05, 7.705432602e-05, 0.0001139425051, 0.0001472528135", \
                            "-0.0001954514704, -0.0001601309368, -0.0001234967529, -7.187458745e-05, -1.273802872e-05, 4.322381056e-05, 9.122663354e-05, 0.0001313913463", \
                            "-0.0002488702166, -0.0002182285519, -0.0001877634483, -0.0001384134138, -7.131380547e-05, 3.444740982e-07, 6.322281876e-05, 0.0001135488619", \
                            "-0.0002316119223, -0.0002105456615, -0.0001932646841, -0.0001621222556, -0.0001110259409, -4.120915677e-05, 3.216143089e-05, 9.373923434e-05", \
                            "-3.439783802e-05, -2.943931579e-05, -3.570505538e-05, -4.015570752e-05, -3.542696245e-05, -1.099978613e-05, 3.610791803e-05, 9.179296171e-05");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.06989153, 0.08125373, 0.1035653, 0.1474657, 0.2346881, 0.4097268, 0.7630315, 1.477849", \
                            "0.07224887, 0.08366347, 0.1061209, 0.1503266, 0.2379472, 0.4133384, 0.7668921, 1.481886", \
                            "0.07930126, 0.09062693, 0.1130552, 0.1574121, 0.2454227, 0.4212972, 0.7752512, 1.490524", \
                            "0.09658702, 0.1077178, 0.1298883, 0.1740483, 0.2621319, 0.438423, 0.7929042, 1.508606", \
                            "0.1343226, 0.1459778, 0.1673951, 0.2110248, 0.2986515, 0.4748619, 0.8297225, 1.545954", \
                            "0.1931281, 0.2101043, 0.2400235, 0.2898392, 0.3766079, 0.551966, 0.9064974, 1.622998", \
                            "0.2775537, 0.3026506, 0.3468575, 0.4199623, 0.5341451, 0.7136115, 1.066577, 1.782296", \
                            "0.3992685, 0.4356968, 0.5004239, 0.6082475, 0.776556, 1.026785, 1.399379, 2.112118");
                }
                cell_fall (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.01536717, 0.01798487, 0.02295329, 0.0326136, 0.05183854, 0.090542, 0.1688058, 0.3272716", \
                            "0.01961911, 0.02228254, 0.02735764, 0.03712971, 0.05644078, 0.09520112, 0.1734971, 0.3319821", \
                            "0.02728118, 0.0308067, 0.03642334, 0.04629546, 0.06570954, 0.1045487, 0.1828945, 0.3414078", \
                            "0.03756708, 0.04294026, 0.05159887, 0.06467416, 0.08468841, 0.1235886, 0.2019887, 0.3605374", \
                            "0.05088723, 0.0590891, 0.07233203, 0.09231081, 0.1210968, 0.1627343, 0.2410907, 0.3996373", \
                            "0.06641234, 0.07909451, 0.09948401, 0.130136, 0.1740168, 0.2353171, 0.321571, 0.4798415", \
                            "0.07972642, 0.09956851, 0.1313756, 0.1788979, 0.2463755, 0.3396134, 0.467499, 0.6449358", \
                            "0.07900918, 0.109738, 0.1593119, 0.2335597, 0.3385172, 0.4820734, 0.6763127, 0.9400504");
                }
                rise_transition (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.0597988, 0.07423813, 0.103316, 0.1618903, 0.2800714, 0.5189136, 1.002161, 1.980513", \
                            "0.05978133, 0.07422869, 0.103314, 0.1618905, 0.2800715, 0.518914, 1.002161, 1.980513", \
                            "0.05971205, 0.07418987, 0.1033039, 0.1618896, 0.2800718, 0.5189142, 1.002161, 1.980513", \
                            "0.05940369, 0.07376135, 0.1031829, 0.1618809, 0.2800723, 0.5189147, 1.002162, 1.980513", \
                            "0.07081334, 0.0824862, 0.1075828, 0.1622575, 0.2800645, 0.5189156, 1.002162, 1.980513", \
                            "0.1004344, 0.1152389, 0.1407552, 0.1844648, 0.2866876, 0.5189066, 1.002164, 1.980515", \
                            "0.1496661, 0.1698642, 0.2039951, 0.2590623, 0.3468035, 0.5420726, 1.002122, 1.980516", \
                            "0.2275839, 0.2575514, 0.3074574, 0.385287, 0.5022622, 0.6805512, 1.062014, 1.980966");
                }
                fall_transition (delay_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.0110705, 0.01461228, 0.02163855, 0.03511157, 0.06103337, 0.1127007, 0.2172305, 0.4289986", \
                            "0.01128593, 0.01461358, 0.02163815, 0.03511174, 0.06103381, 0.1127009, 0.2172307, 0.4289986", \
                            "0.01542332, 0.0175595, 0.02314063, 0.03537304, 0.06103469, 0.1127011, 0.2172307, 0.4289985", \
                            "0.0264284, 0.02848812, 0.03273134, 0.04145262, 0.06306251, 0.1127022, 0.2172311, 0.428999", \
                            "0.04453826, 0.04707122, 0.05223393, 0.06192801, 0.07885624, 0.1192953, 0.217286, 0.4289993", \
                            "0.0750293, 0.0783617, 0.08515931, 0.09787949, 0.1197901, 0.1553005, 0.2339418, 0.4294862", \
                            "0.127268, 0.1318971, 0.1413769, 0.1589922, 0.1889509, 0.2369986, 0.3115419, 0.4671633", \
                            "0.2161364, 0.223147, 0.2374268, 0.2634146, 0.3063438, 0.3733916, 0.4755878, 0.6298847");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power (energy_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("0.005694118137, 0.005797511149, 0.005851082921, 0.005910721469, 0.005962798575, 0.005994735275, 0.006000573586, 0.005953449961", \
                            "0.005659286026, 0.00569609596, 0.00575860773, 0.005836621274, 0.005912848371, 0.005968185059, 0.005989473361, 0.005948949729", \
                            "0.005549470708, 0.005583625511, 0.005644562282, 0.005731770827, 0.00583139792, 0.005916434597, 0.005960972885, 0.005942949241", \
                            "0.005467389996, 0.005494794517, 0.005541046297, 0.00561724484, 0.005722046935, 0.00583378361, 0.005912821886, 0.005921948228", \
                            "0.005436383463, 0.005460292075, 0.005487313916, 0.005535882603, 0.005616744826, 0.005728331525, 0.005837069803, 0.005887446134", \
                            "0.005486869919, 0.005501522422, 0.005509434024, 0.005528572459, 0.005568289818, 0.00564177698, 0.00574646547, 0.00583344181", \
                            "0.005679193011, 0.005679054237, 0.005664060458, 0.005646748245, 0.005636079626, 0.005646416423, 0.00569545584, 0.00577493288", \
                            "0.006176595214, 0.006153444576, 0.006103575201, 0.006033386964, 0.005947461721, 0.005861646164, 0.005802234063, 0.005795912767");
                }
                fall_power (energy_template_8x8) {
                    index_1 ("0.01, 0.0204583, 0.0418543, 0.085627, 0.175178, 0.358386, 0.733198, 1.5");
                    index_2 ("0.0005, 0.00101288, 0.00205187, 0.00415661, 0.00842033, 0.0170576, 0.0345548, 0.07");
                    values ("-0.0009988408595, -0.0009248054402, -0.0008564074872, -0.0008065860525, -0.0007754601071, -0.0007585831169, -0.0007501281432, -0.000746880378", \
                            "-0.001103035827, -0.001008348724, -0.0009032862561, -0.0008202533307, -0.0007646653953, -0.0007326144127, -0.000715933444, -0.0007078526817", \
                            "-0.001242967516, -0.001142633564, -0.001009531567, -0.0008816320611, -0.0007899090243, -0.0007328350277, -0.000701250066, -0.0006850213082", \
                            "-0.001384288184, -0.001300345575, -0.001167986235, -0.001007404881, -0.0008661188165, -0.0007706430133, -0.000713647877, -0.0006828061239", \
                            "-0.001473441389, -0.00142244868, -0.001326934133, -0.001176374768, -0.001001561404, -0.0008550934636, -0.0007587002533, -0.0007027329156", \
                            "-0.00145854396, -0.001442762047, -0.001402359469, -0.001312604884, -0.001162182736, -0.0009869945792, -0.0008426536774, -0.0007488718226", \
                            "-0.001265094917, -0.001283858239, -0.001301210913, -0.00129727258, -0.001240051865, -0.001112604019, -0.000953634567, -0.0008212310458", \
                            "-0.0007117746159, -0.000771300945, -0.0008576367969, -0.0009594774681, -0.001044525871, -0.001065819505, -0.00099814321, -0.000881583538");
                }
            }
        }
    }
}
