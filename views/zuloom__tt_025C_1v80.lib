/* zuloom__tt_025C_1v80 -- zuloom, corner tt (model tt, 25 C, 1.80 V).
   Written by zu::char (zu/char, zu/views/liberty.tcl); do not edit.  Cells extracted from their
   layouts with capacitance (Magic), devices given sa/sb/sd of the kit's CDL, simulated in ngspice
   with the kit's conventions: ideal ramp inputs, delay at 50 %, slew
   20-80 %, each cell on the index grid of its kit peer at this corner
   (zuloom__buf_4: buf_4, zuloom__cfglat_1: cfglat_1; peers: sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__dlrtp_1).
   Constraints: bisection (14 steps), violation when the delay to the output
   degrades by the peer's violation_delay_degrade_pct (10.000000000 %) (setup, recovery, pulse width) or
   the output moves by more than 10 % of the supply (hold, removal), at the grid's smallest load.
*/
library ("zuloom__tt_025C_1v80") {
    define(violation_delay_degrade_pct,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.80;
        process : 1.0000000000;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", 1.80);
    voltage_map("VPWR", 1.80);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    nom_process : 1.0000000000;
    nom_temperature : 25;
    nom_voltage : 1.80;
    slew_derate_from_library : 1.0000000000;
    cell ("zuloom__buf_4") {
        leakage_power () {
            value : 0.011263648;
            when : "!A";
        }
        leakage_power () {
            value : 0.0031183992;
            when : "A";
        }
        area : 7.507200;
        cell_footprint : "zuloom__buf";
        cell_leakage_power : 0.0071910234;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0021567916;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0020887889;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0022247944;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00161188, 0.00519629, 0.0167515, 0.0540028, 0.174092, 0.561228");
                    values("0.0290232, 0.027334994, 0.02194909, 0.00432297, -0.054677376, -0.24846174, -0.8753418", \
                        "0.0288486, 0.027169394, 0.02177305, 0.00413055, -0.054861876, -0.24863922, -0.87552234", \
                        "0.02861118, 0.026923694, 0.02152519, 0.00384903, -0.055145556, -0.24890652, -0.87577488", \
                        "0.028377, 0.026670614, 0.02122351, 0.00342513, -0.055618596, -0.24925032, -0.87603984", \
                        "0.02838996, 0.026614454, 0.02099959, 0.00292725, -0.056189196, -0.24960186, -0.87619716", \
                        "0.0294525, 0.027539294, 0.02161573, 0.00311643, -0.056306016, -0.24961644, -0.87598242", \
                        "0.03272058, 0.030574094, 0.02415139, 0.00493407, -0.055055196, -0.24854292, -0.87473592");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00161188, 0.00519629, 0.0167515, 0.0540028, 0.174092, 0.561228");
                    values("0.02282418, 0.024768914, 0.03098293, 0.05064579, 0.11226866, 0.30752496, 0.93500064", \
                        "0.02271024, 0.024645614, 0.03085729, 0.05051493, 0.11214446, 0.30736836, 0.93487464", \
                        "0.0225018, 0.024438254, 0.03059629, 0.05021037, 0.11177726, 0.30713436, 0.93465864", \
                        "0.02221794, 0.024111374, 0.03020875, 0.04958451, 0.11106086, 0.30645576, 0.93429864", \
                        "0.0221445, 0.023986814, 0.02993335, 0.04908987, 0.11036606, 0.30597516, 0.93393864", \
                        "0.02278566, 0.024558494, 0.03036139, 0.04925097, 0.11021486, 0.30559536, 0.93390264", \
                        "0.02515734, 0.026813714, 0.03239881, 0.05095179, 0.11148206, 0.30670776, 0.93492864");
                }
                related_pin : "A";
            }
            max_capacitance : 0.561228;
            max_transition : 1.323254;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                /* linear model: delay = 0.1249 ns + 0.944 kOhm * Cload + 0.283 * input_transition; fit error rms 24.9 ps, max 58.1 ps over 49 points */
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00161188, 0.00519629, 0.0167515, 0.0540028, 0.174092, 0.561228");
                    values("0.1029617, 0.1061362, 0.1145339, 0.1336152, 0.1760168, 0.2864988, 0.6299237", \
                        "0.1081368, 0.1112946, 0.1196828, 0.1387654, 0.1811906, 0.2916849, 0.6350858", \
                        "0.1206806, 0.1238584, 0.13223, 0.1512873, 0.1936853, 0.3042101, 0.6476218", \
                        "0.1509071, 0.1540386, 0.1623976, 0.1813972, 0.2238178, 0.3343925, 0.6778762", \
                        "0.2186837, 0.2219623, 0.2307673, 0.2504192, 0.2931846, 0.4039723, 0.7473784", \
                        "0.3296773, 0.3339661, 0.3450992, 0.369642, 0.4180343, 0.5318332, 0.8749855", \
                        "0.4962551, 0.5017104, 0.5161594, 0.5478892, 0.6085301, 0.7307961, 1.074733");
                }
                /* linear model: delay = 0.0906 ns + 1.643 kOhm * Cload + 0.157 * input_transition; fit error rms 22.8 ps, max 44.9 ps over 49 points */
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00161188, 0.00519629, 0.0167515, 0.0540028, 0.174092, 0.561228");
                    values("0.06943968, 0.07245719, 0.08077947, 0.1026316, 0.1650375, 0.3607759, 0.9885601", \
                        "0.07437809, 0.0774312, 0.08574538, 0.1075832, 0.1700142, 0.365849, 0.9934746", \
                        "0.08601393, 0.08903411, 0.09733829, 0.1191181, 0.1814842, 0.3773328, 1.00512", \
                        "0.112974, 0.1160109, 0.1242769, 0.1459544, 0.2081654, 0.4041253, 1.032102", \
                        "0.1579294, 0.1616582, 0.1714075, 0.1943855, 0.2568154, 0.45276, 1.080867", \
                        "0.2164403, 0.2214971, 0.2343001, 0.2618258, 0.3258427, 0.521556, 1.149431", \
                        "0.2825636, 0.289313, 0.3065555, 0.3431254, 0.4146512, 0.6094383, 1.237129");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00161188, 0.00519629, 0.0167515, 0.0540028, 0.174092, 0.561228");
                    values("0.02121325, 0.02316938, 0.02851763, 0.04254052, 0.08269291, 0.215739, 0.6647472", \
                        "0.0212089, 0.02316979, 0.02853693, 0.04247852, 0.08274573, 0.2156313, 0.6645904", \
                        "0.02120143, 0.02317776, 0.02852915, 0.04259086, 0.08270734, 0.2157291, 0.6648617", \
                        "0.02122746, 0.02320806, 0.02855398, 0.04258435, 0.08289909, 0.2157074, 0.6648642", \
                        "0.02436699, 0.02632053, 0.03133344, 0.04465627, 0.08353881, 0.2159493, 0.6644522", \
                        "0.03605304, 0.03831212, 0.04434339, 0.05795863, 0.09430476, 0.219843, 0.6645787", \
                        "0.05562068, 0.05829651, 0.06546817, 0.0822148, 0.1181978, 0.2330856, 0.6677847");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00161188, 0.00519629, 0.0167515, 0.0540028, 0.174092, 0.561228");
                    values("0.01813472, 0.02062064, 0.02853261, 0.05330078, 0.1382495, 0.4187985, 1.322296", \
                        "0.01811764, 0.02063728, 0.02851127, 0.05325362, 0.1383214, 0.4185777, 1.322199", \
                        "0.018147, 0.02065415, 0.02854722, 0.05323375, 0.1383847, 0.4187457, 1.322369", \
                        "0.01869985, 0.02117114, 0.02900525, 0.05352314, 0.1381918, 0.4189178, 1.322347", \
                        "0.02514538, 0.02751634, 0.03457931, 0.05699642, 0.1391629, 0.4186128, 1.3225", \
                        "0.03624905, 0.03899168, 0.04647041, 0.06695313, 0.142733, 0.4192292, 1.322255", \
                        "0.05274846, 0.05668168, 0.06666282, 0.08859961, 0.1542555, 0.4211359, 1.323254");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("zuloom__cfglat_1") {
        leakage_power () {
            value : 0.011331486;
            when : "!RESET_B&!D&!WL&!Q";
        }
        leakage_power () {
            value : 0.0072800226;
            when : "!RESET_B&D&!WL&!Q";
        }
        leakage_power () {
            value : 0.011369844;
            when : "!RESET_B&D&WL&!Q";
        }
        leakage_power () {
            value : 0.015380039;
            when : "!RESET_B&!D&WL&!Q";
        }
        leakage_power () {
            value : 0.015405304;
            when : "RESET_B&!D&WL&!Q";
        }
        leakage_power () {
            value : 0.011397352;
            when : "RESET_B&D&WL&Q";
        }
        leakage_power () {
            value : 0.0073527426;
            when : "RESET_B&D&!WL&Q";
        }
        leakage_power () {
            value : 0.011459405;
            when : "RESET_B&!D&!WL&Q";
        }
        leakage_power () {
            value : 0.011353318;
            when : "RESET_B&!D&!WL&!Q";
        }
        leakage_power () {
            value : 0.0073017918;
            when : "RESET_B&D&!WL&!Q";
        }
        area : 11.260800;
        cell_footprint : "zuloom__cfglat";
        cell_leakage_power : 0.01096313;
        latch ("IQ","IQ_N") {
            clear : "!RESET_B";
            data_in : "D";
            enable : "WL";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("D") {
            capacitance : 0.0031182195;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0034155722;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("0.001877112, 0.001877346, 0.001877184, 0.001877652, 0.001877994, 0.001878156, 0.001878246");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("-0.0014202153, -0.0014214024, -0.0014205069, -0.0014207886, -0.0014207391, -0.001420596, -0.0014207013");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0028208667;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.045352388, 0.22543997, 0.43462071", \
                        "0.28832577, 0.48069505, 0.66008409", \
                        "0.81914607, 1.1584581, 1.3571503");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.038452975, 0.18437434, 0.29441685", \
                        "0.24067354, 0.37192465, 0.52508834", \
                        "0.6909503, 1.0687253, 1.266303");
                }
                related_pin : "WL";
                timing_type : "setup_falling";
                violation_delay_degrade_pct : "10.0";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0088419596, 0.11313477, 0.40509644", \
                        "-0.10740967, -0.40039062, -0.58642578", \
                        "-0.12677612, -0.43326009, -1.0947266");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.013867188, -0.11555176, -0.14770101", \
                        "0.023571777, -0.12591146, -0.26184896", \
                        "0.11062622, -0.074593099, -0.30175781");
                }
                related_pin : "WL";
                timing_type : "hold_falling";
                violation_delay_degrade_pct : "10.0";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0016065584;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015485556;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("0.002403072, 0.002405232, 0.002408832, 0.00240921, 0.002409444, 0.002411694, 0.002409444");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("-0.002404422, -0.002403882, -0.002406015, -0.002405943, -0.002406258, -0.002407671, -0.00240669");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0016645611;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0081614967, 0.038475406, 0.059796454", \
                        "-0.18342796, -0.13762355, -0.11584576", \
                        "-0.3578389, -0.3191443, -0.30412393");
                }
                related_pin : "WL";
                timing_type : "recovery_falling";
                violation_delay_degrade_pct : "10.0";
            }
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.056563314, 0.038085937, 0.087038167", \
                        "0.23084106, 0.19643555, 0.21925456", \
                        "0.41080322, 0.36329753, 0.3640625");
                }
                related_pin : "WL";
                timing_type : "removal_falling";
                violation_delay_degrade_pct : "10.0";
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.10165774, 0.83333333, 2.5");
                }
                related_output_pin : "Q";
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : "10.0";
            }
        }
        pin ("WL") {
            capacitance : 0.003246275;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0029239556;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("0.009640224, 0.0093935925, 0.0091986795, 0.009134073, 0.0092301435, 0.009535599, 0.010343835");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("-0.0019560006, -0.0021162825, -0.002316708, -0.0025129827, -0.002593575, -0.0024070149, -0.0015811288");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0035685944;
            timing () {
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.062218184, 0.83333333, 2.5");
                }
                related_output_pin : "Q";
                related_pin : "WL";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : "10.0";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values("0.012260286, 0.011018198, 0.0076788198, -0.0011767554, -0.024315732, -0.084623364, -0.24192427", \
                        "0.012197844, 0.010944884, 0.0076145418, -0.0012350394, -0.02437488, -0.084677832, -0.24197672", \
                        "0.01204803, 0.010802774, 0.0074793258, -0.0013866714, -0.024521364, -0.084815136, -0.24210176", \
                        "0.011883456, 0.010636058, 0.0072935838, -0.0015259554, -0.024655194, -0.08494236, -0.24219455", \
                        "0.011702286, 0.01045487, 0.0071457498, -0.0016373394, -0.024735384, -0.085013154, -0.24220246", \
                        "0.011714166, 0.01045127, 0.0071345538, -0.0016191414, -0.024664932, -0.08495118, -0.24211687", \
                        "0.01222353, 0.010932374, 0.0075810438, -0.0011847474, -0.024197274, -0.084453336, -0.24171264");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values("0.00456831, 0.0059275818, 0.0094347918, 0.018437557, 0.041574942, 0.10160876, 0.25802838", \
                        "0.004516524, 0.0058764078, 0.0093817998, 0.018371677, 0.041509062, 0.10158176, 0.25798158", \
                        "0.00440964, 0.0057676878, 0.0092701098, 0.018273757, 0.041448042, 0.10152596, 0.25795278", \
                        "0.004308084, 0.0056600838, 0.0091474578, 0.018141817, 0.041358582, 0.10151336, 0.25800138", \
                        "0.004300164, 0.0056380698, 0.0091060578, 0.018086557, 0.041338782, 0.10164476, 0.25830558", \
                        "0.004657338, 0.0059770998, 0.0094185738, 0.018368617, 0.041617422, 0.10204976, 0.25905438", \
                        "0.005790132, 0.0070911738, 0.01049915, 0.019403257, 0.042615342, 0.10307036, 0.26043678");
                }
                related_pin : "D";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values("0.010611864, 0.0093558438, 0.0060121098, -0.0027542754, -0.02577771, -0.08603676, -0.24327094", \
                        "0.010423926, 0.0091575378, 0.0058119318, -0.0029552814, -0.025964712, -0.086191416, -0.24345706", \
                        "0.01003239, 0.0087564618, 0.0054125298, -0.0033687234, -0.026344512, -0.086527278, -0.24376885", \
                        "0.009563634, 0.0083067858, 0.0049556718, -0.0038525454, -0.026814366, -0.086939406, -0.24413913", \
                        "0.009311904, 0.0080626338, 0.0047155518, -0.0041344254, -0.027155628, -0.08725464, -0.24439453", \
                        "0.009568008, 0.0083104038, 0.0049678398, -0.0039061494, -0.02706246, -0.08724024, -0.24435554", \
                        "0.010977336, 0.0097038558, 0.0063563958, -0.0025365114, -0.025841394, -0.08631639, -0.24356947");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values("0.004692762, 0.0060526278, 0.0095654178, 0.018552757, 0.041465502, 0.10089956, 0.25676298", \
                        "0.004572792, 0.0059332338, 0.0094377978, 0.018431257, 0.041371182, 0.10081856, 0.25666758", \
                        "0.004402602, 0.0057626478, 0.0092683458, 0.018273037, 0.041234562, 0.10075196, 0.25658298", \
                        "0.004213854, 0.0055729638, 0.0090780138, 0.018094657, 0.041153382, 0.10076816, 0.25662078", \
                        "0.004109148, 0.0054671238, 0.0089681958, 0.017965957, 0.041104782, 0.10090676, 0.25684578", \
                        "0.004247442, 0.0056050758, 0.0091088118, 0.018112297, 0.041301162, 0.10127216, 0.25744338", \
                        "0.005006826, 0.0063624258, 0.0098657658, 0.018871897, 0.042086682, 0.10215956, 0.25854858");
                }
                related_pin : "WL";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values("0.01744866, 0.01617986, 0.012860066, 0.0040510566, -0.019040418, -0.079330302, -0.23662368", \
                        "0.01731798, 0.01605332, 0.012728126, 0.0039113766, -0.019177038, -0.079473762, -0.23676804", \
                        "0.01713969, 0.015887054, 0.012569006, 0.0037580166, -0.019339218, -0.079639002, -0.23694174", \
                        "0.016943832, 0.015684932, 0.012373886, 0.0036089046, -0.019464498, -0.079759962, -0.2370645", \
                        "0.016693092, 0.015454046, 0.012173006, 0.0034750566, -0.019524402, -0.079781922, -0.23707584", \
                        "0.016682598, 0.015440618, 0.012169028, 0.0035080506, -0.019406538, -0.079599942, -0.23685822", \
                        "0.01739232, 0.01613342, 0.012845486, 0.0041813766, -0.018673578, -0.078777522, -0.2359989");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values("0.006922872, 0.0083067498, 0.011854874, 0.020875837, 0.044041662, 0.10412336, 0.26056998", \
                        "0.006839136, 0.0082221138, 0.01176311, 0.020798977, 0.043983522, 0.10406576, 0.26051778", \
                        "0.00669411, 0.0080642358, 0.011598896, 0.020631037, 0.043826022, 0.10395416, 0.26043138", \
                        "0.00649197, 0.0078575958, 0.011373392, 0.020402257, 0.043642062, 0.10383716, 0.26038998", \
                        "0.006350796, 0.0077033898, 0.01119854, 0.020212897, 0.043482582, 0.10381736, 0.26052318", \
                        "0.006429438, 0.0077609898, 0.011230076, 0.020216137, 0.043491582, 0.10393436, 0.26096418", \
                        "0.007154208, 0.0084736278, 0.01190909, 0.020861617, 0.044116722, 0.10458056, 0.26193618");
                }
                related_pin : "RESET_B";
            }
            max_capacitance : 0.157481;
            max_transition : 3.004792;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                /* linear model: delay = 0.1348 ns + 4.800 kOhm * Cload + 0.290 * input_transition; fit error rms 22.0 ps, max 48.8 ps over 49 points */
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values("0.1204381, 0.1270596, 0.1413352, 0.17168, 0.2411278, 0.4161993, 0.8715598", \
                        "0.1245568, 0.1311645, 0.1454345, 0.1757861, 0.245249, 0.4203714, 0.8758127", \
                        "0.1356927, 0.1423119, 0.156569, 0.1869191, 0.2564066, 0.4315981, 0.8871771", \
                        "0.16546, 0.1720529, 0.1863388, 0.2167375, 0.2862758, 0.4616421, 0.9174083", \
                        "0.2344215, 0.241423, 0.2563347, 0.2872979, 0.3571106, 0.532711, 0.9890175", \
                        "0.3497093, 0.3584305, 0.3760778, 0.4105488, 0.4831696, 0.6598101, 1.116716", \
                        "0.5243155, 0.5356657, 0.5584869, 0.60001, 0.6783897, 0.856716, 1.315383");
                }
                /* linear model: delay = 0.1528 ns + 13.126 kOhm * Cload + 0.190 * input_transition; fit error rms 24.2 ps, max 45.4 ps over 49 points */
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values("0.1421969, 0.1538585, 0.1828643, 0.2558702, 0.4434353, 0.9310009, 2.202279", \
                        "0.143613, 0.1553644, 0.1843027, 0.2573363, 0.4449248, 0.9324474, 2.203759", \
                        "0.1532171, 0.1649238, 0.1938491, 0.2668831, 0.4545402, 0.9421868, 2.213434", \
                        "0.1813178, 0.1929378, 0.2218419, 0.2947765, 0.482599, 0.970472, 2.241785", \
                        "0.2391332, 0.2509411, 0.2799512, 0.3529618, 0.5409847, 1.029257, 2.300885", \
                        "0.3218398, 0.3343841, 0.3638956, 0.4369445, 0.6254518, 1.114083, 2.386092", \
                        "0.408993, 0.4257011, 0.4597818, 0.5342448, 0.722348, 1.211605, 2.484064");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values("0.02473305, 0.03002309, 0.0428865, 0.07446006, 0.1588483, 0.3882168, 0.9921213", \
                        "0.02470117, 0.03000576, 0.04291125, 0.07445382, 0.1588781, 0.3882571, 0.9920855", \
                        "0.02479439, 0.02997446, 0.04290154, 0.07443831, 0.1588517, 0.3881036, 0.9920336", \
                        "0.02483869, 0.03005183, 0.04298003, 0.07443272, 0.1588129, 0.3882228, 0.9919675", \
                        "0.02721312, 0.03230065, 0.04457075, 0.07544012, 0.1591527, 0.3884062, 0.9916987", \
                        "0.03611881, 0.04136131, 0.05353605, 0.08320675, 0.1638788, 0.3894792, 0.9919678", \
                        "0.05122269, 0.05748308, 0.07062822, 0.09903194, 0.1742336, 0.3938656, 0.9939887");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values("0.04290129, 0.05722642, 0.0956171, 0.1978812, 0.4675072, 1.170671, 3.004574", \
                        "0.04284272, 0.05729844, 0.09561947, 0.197875, 0.467374, 1.17063, 3.004542", \
                        "0.04293852, 0.05729677, 0.09560169, 0.1978819, 0.4672607, 1.170425, 3.004606", \
                        "0.04318083, 0.05733049, 0.09573673, 0.1978949, 0.4674325, 1.170521, 3.004657", \
                        "0.04445293, 0.05859097, 0.09645975, 0.1982082, 0.4674646, 1.170776, 3.004653", \
                        "0.05088653, 0.06356532, 0.0990037, 0.1992715, 0.4682275, 1.170426, 3.00455", \
                        "0.07204238, 0.08273456, 0.1121378, 0.2035725, 0.4689364, 1.171877, 3.004792");
                }
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                /* linear model: delay = 0.1492 ns + 4.784 kOhm * Cload + 0.091 * input_transition; fit error rms 18.3 ps, max 32.7 ps over 49 points */
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values("0.1266153, 0.1332162, 0.147492, 0.1779949, 0.2477963, 0.4237439, 0.8817018", \
                        "0.1314614, 0.1380588, 0.1523187, 0.1828432, 0.2526919, 0.4287099, 0.8866803", \
                        "0.142164, 0.1487506, 0.1630121, 0.1935455, 0.2634887, 0.439609, 0.8975974", \
                        "0.1630327, 0.1696345, 0.183866, 0.2143425, 0.2843133, 0.4605536, 0.9186952", \
                        "0.1929949, 0.1996036, 0.2138942, 0.244281, 0.3141039, 0.4903831, 0.9486426", \
                        "0.2301752, 0.2368288, 0.2512155, 0.2817446, 0.3514927, 0.5276241, 0.9858625", \
                        "0.2636285, 0.2704194, 0.2850264, 0.3158973, 0.3859206, 0.5620699, 1.020394");
                }
                /* linear model: delay = 0.1855 ns + 13.053 kOhm * Cload + 0.105 * input_transition; fit error rms 23.3 ps, max 36.2 ps over 49 points */
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values("0.1670773, 0.1787891, 0.2078118, 0.2808688, 0.4669534, 0.9501717, 2.217446", \
                        "0.1720089, 0.1837013, 0.2127084, 0.2857542, 0.471943, 0.9551409, 2.222338", \
                        "0.1840154, 0.1956662, 0.2246798, 0.2977013, 0.4840875, 0.9674541, 2.234373", \
                        "0.2125979, 0.224287, 0.2532641, 0.3262849, 0.513152, 0.9969667, 2.263556", \
                        "0.2506186, 0.2623096, 0.2912633, 0.3642421, 0.5515019, 1.036136, 2.302343", \
                        "0.2915826, 0.3032812, 0.3321739, 0.4050673, 0.592389, 1.077649, 2.343503", \
                        "0.3262173, 0.3379639, 0.3668874, 0.439851, 0.6273317, 1.112947, 2.378055");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values("0.02471112, 0.03001948, 0.04280251, 0.07440283, 0.1587841, 0.3882517, 0.9917227", \
                        "0.02475475, 0.03012753, 0.04279833, 0.07441094, 0.1587777, 0.3884365, 0.9918816", \
                        "0.02471772, 0.03006523, 0.04284397, 0.07444985, 0.1587472, 0.3881058, 0.9921169", \
                        "0.02482665, 0.03009552, 0.04289138, 0.0744469, 0.1587351, 0.3881388, 0.9918207", \
                        "0.02479837, 0.03015793, 0.04294874, 0.07450123, 0.1587749, 0.3884733, 0.9918583", \
                        "0.02507556, 0.03041589, 0.04315878, 0.07473124, 0.1589232, 0.3884852, 0.9920893", \
                        "0.02642589, 0.03162528, 0.04420781, 0.07548246, 0.1592286, 0.3885257, 0.9919386");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values("0.04279933, 0.05718563, 0.09557063, 0.1979305, 0.4672103, 1.170534, 3.004645", \
                        "0.0428445, 0.05731415, 0.09557803, 0.197922, 0.4674508, 1.170773, 3.004647", \
                        "0.04280861, 0.05725723, 0.09553782, 0.1979127, 0.4675685, 1.170574, 3.004659", \
                        "0.04277016, 0.05732272, 0.09554875, 0.1979671, 0.4673928, 1.170712, 3.00466", \
                        "0.04279615, 0.05732932, 0.09556085, 0.1979481, 0.4672858, 1.170632, 3.004579", \
                        "0.04275412, 0.05713341, 0.09538306, 0.1974887, 0.4669484, 1.170699, 3.004645", \
                        "0.04292716, 0.05734692, 0.09551331, 0.197578, 0.4669938, 1.170205, 3.004561");
                }
                related_pin : "WL";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                /* linear model: delay = 0.1256 ns + 4.839 kOhm * Cload + 0.270 * input_transition; fit error rms 21.7 ps, max 46.2 ps over 49 points */
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values("0.1081012, 0.1143175, 0.1282868, 0.1589935, 0.230275, 0.4085034, 0.8682396", \
                        "0.1129541, 0.1191812, 0.1331543, 0.1638735, 0.2351469, 0.4133761, 0.8731031", \
                        "0.125354, 0.1315779, 0.1455753, 0.1762976, 0.2475798, 0.4257943, 0.8854588", \
                        "0.1557891, 0.1620197, 0.1760684, 0.2068727, 0.2782011, 0.4564406, 0.9161566", \
                        "0.2220108, 0.2284555, 0.2428987, 0.2740748, 0.3456338, 0.5239696, 0.9837187", \
                        "0.3299799, 0.3372445, 0.3531572, 0.3864837, 0.4596633, 0.6384418, 1.098018", \
                        "0.4947685, 0.5037072, 0.5228173, 0.5603705, 0.6368615, 0.81642, 1.276519");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values("0.03668912, 0.04167021, 0.05528873, 0.0914263, 0.1820635, 0.4119943, 1.015188", \
                        "0.0366273, 0.04167591, 0.0552985, 0.0914311, 0.182077, 0.4120761, 1.015395", \
                        "0.03661697, 0.04161412, 0.05531569, 0.09141162, 0.1820352, 0.4120756, 1.015112", \
                        "0.03668752, 0.04171847, 0.05532722, 0.09139273, 0.182052, 0.4119464, 1.015283", \
                        "0.03928707, 0.04415303, 0.05714101, 0.09235117, 0.1822876, 0.4120474, 1.01536", \
                        "0.05050691, 0.05464379, 0.06650382, 0.09947638, 0.1860996, 0.4131013, 1.015152", \
                        "0.07465318, 0.07683016, 0.08613415, 0.1147684, 0.1947278, 0.416847, 1.017024");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
    }
}
