/* zuloom__ff_n40C_1v95 -- zuloom, corner ff (model ff, -40 C, 1.95 V).
   Written by zu::char (zu/char, zu/views/liberty.tcl); do not edit.  Cells extracted from their
   layouts with capacitance (Magic), devices given sa/sb/sd of the kit's CDL, simulated in ngspice
   with the kit's conventions: ideal ramp inputs, delay at 50 %, slew
   20-80 %, each cell on the index grid of its kit peer at this corner
   (zuloom__buf_4: buf_4, zuloom__cfglat_1: cfglat_1; peers: sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__dlrtp_1).
   Constraints: bisection (14 steps), violation when the delay to the output
   degrades by the peer's violation_delay_degrade_pct (10.000000000 %) (setup, recovery, pulse width) or
   the output moves by more than 10 % of the supply (hold, removal), at the grid's smallest load.
*/
library ("zuloom__ff_n40C_1v95") {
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
    default_operating_conditions : "ff_n40C_1v95";
    operating_conditions ("ff_n40C_1v95") {
        voltage : 1.95;
        process : 1.0000000000;
        temperature : -40;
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
    voltage_map("VPB", 1.95);
    voltage_map("VPWR", 1.95);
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
    nom_temperature : -40;
    nom_voltage : 1.95;
    slew_derate_from_library : 1.0000000000;
    cell ("zuloom__buf_4") {
        leakage_power () {
            value : 0.038974747;
            when : "!A";
        }
        leakage_power () {
            value : 0.0094717603;
            when : "A";
        }
        area : 7.507200;
        cell_footprint : "zuloom__buf";
        cell_leakage_power : 0.024223254;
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
            capacitance : 0.0022402589;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0021545692;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0023259487;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0016885, 0.00570209, 0.019256, 0.0650276, 0.219599, 0.741587");
                    values("0.034824465, 0.032475714, 0.024971821, 0.000292305, -0.085205659, -0.37825149, -1.3703824", \
                        "0.034561605, 0.032191014, 0.024702721, 8.58e-06, -0.085493869, -0.37852859, -1.370648", \
                        "0.034267155, 0.031899294, 0.024392866, -0.00036855, -0.085895959, -0.3788829, -1.3709688", \
                        "0.03414138, 0.031735299, 0.024128641, -0.000815295, -0.086361229, -0.37918086, -1.3711455", \
                        "0.03554811, 0.032925189, 0.024822841, -0.000708825, -0.086472185, -0.37907537, -1.3708797", \
                        "0.03991494, 0.036992304, 0.027965656, 0.0012363, -0.085192789, -0.37779617, -1.3694121", \
                        "0.04959591, 0.046392864, 0.036444646, 0.00761514, -0.080214049, -0.37325813, -1.3647772");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0016885, 0.00570209, 0.019256, 0.0650276, 0.219599, 0.741587");
                    values("0.02614326, 0.028520919, 0.036579976, 0.06350682, 0.15220158, 0.4468561, 1.4398462", \
                        "0.02598531, 0.028369014, 0.036416761, 0.0633009, 0.15197538, 0.44658505, 1.4396512", \
                        "0.025815465, 0.028121169, 0.036102616, 0.06278766, 0.15135723, 0.4460995, 1.4393002", \
                        "0.02572089, 0.028010214, 0.035789446, 0.062140845, 0.15046998, 0.44553595, 1.4389297", \
                        "0.02634918, 0.028559919, 0.036135181, 0.062091315, 0.15000393, 0.44500945, 1.4387542", \
                        "0.028879695, 0.030902064, 0.038187166, 0.063661455, 0.15095553, 0.44558275, 1.4395732", \
                        "0.03665688, 0.038289444, 0.044895166, 0.069626895, 0.15600603, 0.45002095, 1.4438047");
                }
                related_pin : "A";
            }
            max_capacitance : 0.741587;
            max_transition : 1.596028;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                /* linear model: delay = 0.1050 ns + 0.660 kOhm * Cload + 0.225 * input_transition; fit error rms 22.7 ps, max 52.5 ps over 49 points */
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0016885, 0.00570209, 0.019256, 0.0650276, 0.219599, 0.741587");
                    values("0.08414629, 0.08675287, 0.09398009, 0.1107935, 0.1477387, 0.2467335, 0.5698936", \
                        "0.0884551, 0.09108293, 0.09829913, 0.1150755, 0.1520336, 0.2510322, 0.574225", \
                        "0.09940603, 0.1020151, 0.1092079, 0.1260105, 0.1629151, 0.2619212, 0.5851214", \
                        "0.1263458, 0.1289307, 0.1361264, 0.1528727, 0.1897821, 0.2888671, 0.6120597", \
                        "0.1807025, 0.183586, 0.1915896, 0.2101776, 0.2487592, 0.3481294, 0.6712106", \
                        "0.263758, 0.267192, 0.2767769, 0.2996242, 0.3454299, 0.4485565, 0.7713327", \
                        "0.393274, 0.3972788, 0.4086968, 0.4363119, 0.4936667, 0.6070531, 0.9297761");
                }
                /* linear model: delay = 0.0701 ns + 1.511 kOhm * Cload + 0.064 * input_transition; fit error rms 19.4 ps, max 36.6 ps over 49 points */
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0016885, 0.00570209, 0.019256, 0.0650276, 0.219599, 0.741587");
                    values("0.04998967, 0.05263183, 0.06028027, 0.08234557, 0.1523669, 0.3851056, 1.167824", \
                        "0.05431329, 0.05694481, 0.06459329, 0.08663191, 0.1566873, 0.3893743, 1.172141", \
                        "0.0645773, 0.06720683, 0.07480571, 0.0967232, 0.1666802, 0.3995362, 1.182347", \
                        "0.08451377, 0.08748165, 0.09549391, 0.1174614, 0.1870472, 0.4197966, 1.202991", \
                        "0.1082798, 0.1119811, 0.1217914, 0.1454078, 0.2147414, 0.4472551, 1.230572", \
                        "0.1290122, 0.1335651, 0.1459743, 0.1744177, 0.2444871, 0.4765885, 1.259515", \
                        "0.1302804, 0.135423, 0.1507277, 0.1871328, 0.2645332, 0.4948529, 1.277259");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0016885, 0.00570209, 0.019256, 0.0650276, 0.219599, 0.741587");
                    values("0.01813806, 0.0197715, 0.02453411, 0.03612936, 0.06971879, 0.1886926, 0.6120127", \
                        "0.01812929, 0.01978742, 0.02448487, 0.0361385, 0.06981086, 0.1886358, 0.6116988", \
                        "0.01811558, 0.01976657, 0.02450316, 0.03614091, 0.06964757, 0.1886305, 0.6118367", \
                        "0.01818656, 0.01980743, 0.02458862, 0.03627187, 0.06977963, 0.1887218, 0.6118969", \
                        "0.02363411, 0.02525243, 0.03001276, 0.04141699, 0.07262683, 0.1892213, 0.6118437", \
                        "0.0348669, 0.03645282, 0.04175616, 0.05520226, 0.08561039, 0.1944148, 0.6124897", \
                        "0.05183641, 0.05353659, 0.05915142, 0.07527916, 0.1097884, 0.2080124, 0.6146439");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.0016885, 0.00570209, 0.019256, 0.0650276, 0.219599, 0.741587");
                    values("0.01432288, 0.0166187, 0.02425199, 0.05122648, 0.1483809, 0.4794179, 1.595473", \
                        "0.01430933, 0.01661767, 0.02418236, 0.05123367, 0.1482221, 0.4792843, 1.595325", \
                        "0.01432844, 0.01661634, 0.02429743, 0.05128122, 0.1483586, 0.4794889, 1.595359", \
                        "0.01716192, 0.01935465, 0.02623321, 0.05192506, 0.1484676, 0.4792844, 1.595418", \
                        "0.02314745, 0.0257468, 0.03278014, 0.05566697, 0.1490212, 0.4794388, 1.59551", \
                        "0.03176291, 0.03493959, 0.04364299, 0.06533326, 0.1513201, 0.4796938, 1.595424", \
                        "0.04548218, 0.04910753, 0.06038402, 0.08591728, 0.1614475, 0.4806335, 1.596028");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("zuloom__cfglat_1") {
        leakage_power () {
            value : 0.02514913;
            when : "!RESET_B&!D&!WL&!Q";
        }
        leakage_power () {
            value : 0.015862086;
            when : "!RESET_B&D&!WL&!Q";
        }
        leakage_power () {
            value : 0.025162274;
            when : "!RESET_B&D&WL&!Q";
        }
        leakage_power () {
            value : 0.034432047;
            when : "!RESET_B&!D&WL&!Q";
        }
        leakage_power () {
            value : 0.034432924;
            when : "RESET_B&!D&WL&!Q";
        }
        leakage_power () {
            value : 0.025142734;
            when : "RESET_B&D&WL&Q";
        }
        leakage_power () {
            value : 0.015867261;
            when : "RESET_B&D&!WL&Q";
        }
        leakage_power () {
            value : 0.025155917;
            when : "RESET_B&!D&!WL&Q";
        }
        leakage_power () {
            value : 0.02514991;
            when : "RESET_B&!D&!WL&!Q";
        }
        leakage_power () {
            value : 0.015862965;
            when : "RESET_B&D&!WL&!Q";
        }
        area : 11.260800;
        cell_footprint : "zuloom__cfglat";
        cell_leakage_power : 0.024221725;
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
            capacitance : 0.0034630923;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0038531026;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("0.0021293025, 0.0021289515, 0.002129673, 0.0021296145, 0.00212979, 0.002129907, 0.0021301215");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("-0.0015923427, -0.0015921067, -0.0015924129, -0.0015923008, -0.0015924558, -0.0015924772, -0.0015921682");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0030730821;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.030106058, 0.17413639, 0.32981388", \
                        "0.25692185, 0.44034275, 0.57975812", \
                        "0.73978325, 1.1366288, 1.2617766");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.020726198, 0.10176023, 0.10498383", \
                        "0.26822989, 0.42856232, 0.44529705", \
                        "0.78103795, 1.2038752, 1.2310272");
                }
                related_pin : "WL";
                timing_type : "setup_falling";
                violation_delay_degrade_pct : "10.0";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.003141276, 0.16464233, 0.52798258", \
                        "-0.055194092, -0.36165365, -0.50912272", \
                        "-0.0073140462, -0.34347331, -1.0120117");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0094604492, -0.044396973, 0.0025777181", \
                        "0.031005859, -0.095198568, -0.16389974", \
                        "0.12774658, -0.041943359, -0.18759766");
                }
                related_pin : "WL";
                timing_type : "hold_falling";
                violation_delay_degrade_pct : "10.0";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0016925641;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0016129949;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("0.002882568, 0.002878239, 0.002883621, 0.0028853955, 0.00288366, 0.002879604, 0.0028852395");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("-0.0028789703, -0.0028775468, -0.0028781707, -0.0028804425, -0.0028804035, -0.002882256, -0.0028810178");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017721333;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.011977904, 0.0043819423, -0.028588885", \
                        "-0.15154658, -0.13847619, -0.17087203", \
                        "-0.29677817, -0.28870623, -0.32180957");
                }
                related_pin : "WL";
                timing_type : "recovery_falling";
                violation_delay_degrade_pct : "10.0";
            }
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.039941406, 0.049945068, 0.1380188", \
                        "0.17862549, 0.1718099, 0.23029785", \
                        "0.32786458, 0.31240234, 0.35654297");
                }
                related_pin : "WL";
                timing_type : "removal_falling";
                violation_delay_degrade_pct : "10.0";
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.071861231, 0.83333333, 2.5");
                }
                related_output_pin : "Q";
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : "10.0";
            }
        }
        pin ("WL") {
            capacitance : 0.0034441718;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0030428205;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("0.011104377, 0.010830359, 0.010686946, 0.010766901, 0.011135865, 0.012127294, 0.014782633");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values("-0.002513276, -0.0027077573, -0.0029286514, -0.0030637776, -0.0028764041, -0.0018669022, 0.0011186");
                }
            }
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0038455231;
            timing () {
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.037513552, 0.83333333, 2.5");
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
                    index_2("0.0005, 0.00136793, 0.00374245, 0.0102388, 0.0280118, 0.0766363, 0.209666");
                    values("0.014063634, 0.012481615, 0.0080295369, -0.004324164, -0.038142848, -0.1306097, -0.38354101", \
                        "0.013946069, 0.012343185, 0.0079098459, -0.004442646, -0.038261818, -0.13072978, -0.38365981", \
                        "0.013753701, 0.012186697, 0.0077201499, -0.0046237035, -0.038446288, -0.13091489, -0.3838449", \
                        "0.013546962, 0.011961375, 0.0075394239, -0.0047599695, -0.038561338, -0.1310284, -0.38395555", \
                        "0.013529841, 0.011924968, 0.0075049089, -0.004742166, -0.038497982, -0.13095641, -0.38387692", \
                        "0.014157097, 0.012509286, 0.0080435769, -0.0042034785, -0.037912066, -0.13035245, -0.38327422", \
                        "0.016547661, 0.014836162, 0.010281377, -0.002026245, -0.035726545, -0.12812943, -0.38106235");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00136793, 0.00374245, 0.0102388, 0.0280118, 0.0766363, 0.209666");
                    values("0.005164302, 0.0068866361, 0.011545699, 0.024088096, 0.05796569, 0.15035983, 0.40310917", \
                        "0.005080803, 0.0068018306, 0.01145867, 0.024001127, 0.057890225, 0.15028768, 0.40303702", \
                        "0.0049868715, 0.0067015616, 0.011343503, 0.023877302, 0.05779487, 0.15022333, 0.40297462", \
                        "0.0049649145, 0.0066584471, 0.011269325, 0.023784677, 0.05775704, 0.15026038, 0.40304872", \
                        "0.0053279655, 0.0069981176, 0.011569294, 0.024049682, 0.058034135, 0.15062308, 0.40348552", \
                        "0.006564402, 0.0082199681, 0.012765502, 0.025206812, 0.05916884, 0.15180868, 0.40478032", \
                        "0.009618648, 0.011245725, 0.015750757, 0.028168277, 0.062125235, 0.15478243, 0.40786912");
                }
                related_pin : "D";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00136793, 0.00374245, 0.0102388, 0.0280118, 0.0766363, 0.209666");
                    values("0.012026644, 0.010439146, 0.0060003279, -0.0062270715, -0.039876671, -0.13226217, -0.38515216", \
                        "0.011718759, 0.010114861, 0.0056627244, -0.006559956, -0.04019302, -0.13253505, -0.38541251", \
                        "0.011216127, 0.0096305396, 0.0051478269, -0.0070806255, -0.040673344, -0.13296828, -0.3858159", \
                        "0.010855494, 0.0092672546, 0.0048057774, -0.0074727315, -0.04107362, -0.13331511, -0.38611882", \
                        "0.011121766, 0.0095122136, 0.0050562549, -0.0073144305, -0.041035673, -0.13328067, -0.38604887", \
                        "0.012817798, 0.011193582, 0.0066831009, -0.0058049745, -0.039808343, -0.13226312, -0.38505382", \
                        "0.017578353, 0.015910144, 0.011343425, -0.001259661, -0.035660693, -0.12870808, -0.38181784");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00136793, 0.00374245, 0.0102388, 0.0280118, 0.0766363, 0.209666");
                    values("0.005099016, 0.0068153051, 0.011479808, 0.023981627, 0.05741618, 0.14897533, 0.40110067", \
                        "0.004932798, 0.0066573161, 0.011314136, 0.023826407, 0.05730425, 0.14887003, 0.40094467", \
                        "0.0047372715, 0.0064566026, 0.01110416, 0.023644277, 0.057219035, 0.14880763, 0.40083547", \
                        "0.0045802965, 0.0063016361, 0.010951963, 0.023481062, 0.057178085, 0.14886418, 0.40079647", \
                        "0.0047055255, 0.0064255391, 0.011079181, 0.023610542, 0.057402725, 0.14918398, 0.40100317", \
                        "0.005657223, 0.0073768076, 0.012028285, 0.024572477, 0.058425695, 0.15026818, 0.40190992", \
                        "0.0085395375, 0.010218679, 0.014825872, 0.027324902, 0.061195085, 0.15309178, 0.40440202");
                }
                related_pin : "WL";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00136793, 0.00374245, 0.0102388, 0.0280118, 0.0766363, 0.209666");
                    values("0.0202839, 0.018693613, 0.014265832, 0.0019811415, -0.031770775, -0.12419607, -0.37709753", \
                        "0.020080125, 0.018488473, 0.014067322, 0.0017867265, -0.03197065, -0.12439224, -0.37730423", \
                        "0.01987635, 0.018280993, 0.013868227, 0.0016034265, -0.03215005, -0.12457769, -0.37748207", \
                        "0.01965444, 0.018078583, 0.013697407, 0.0014877915, -0.03221557, -0.12462995, -0.37753667", \
                        "0.019606275, 0.018028078, 0.013665817, 0.0015334215, -0.032085895, -0.12444938, -0.37732451", \
                        "0.0203229, 0.018723253, 0.014341492, 0.0022323015, -0.03130258, -0.12360717, -0.37646807", \
                        "0.0229125, 0.021283213, 0.016844902, 0.0047033415, -0.028774405, -0.1209774, -0.37379014");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00136793, 0.00374245, 0.0102388, 0.0280118, 0.0766363, 0.209666");
                    values("0.007707102, 0.0094713221, 0.014181007, 0.026749457, 0.060644795, 0.15306838, 0.40584112", \
                        "0.0075750675, 0.0093269246, 0.014033392, 0.026605937, 0.060504395, 0.15294163, 0.40571632", \
                        "0.0073652865, 0.0091006271, 0.013785157, 0.026359456, 0.06029711, 0.15275833, 0.40554667", \
                        "0.007170774, 0.0088960721, 0.013544137, 0.026112976, 0.060095675, 0.15260818, 0.40542187", \
                        "0.007229742, 0.0089282666, 0.013545112, 0.026084897, 0.060083975, 0.15267058, 0.40553887", \
                        "0.00804063, 0.0097123031, 0.014288257, 0.026779877, 0.06076706, 0.15340378, 0.40637152", \
                        "0.01089662, 0.012539862, 0.017066032, 0.029487647, 0.063426665, 0.15607333, 0.40914247");
                }
                related_pin : "RESET_B";
            }
            max_capacitance : 0.209666;
            max_transition : 2.969545;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                /* linear model: delay = 0.0974 ns + 3.310 kOhm * Cload + 0.220 * input_transition; fit error rms 19.4 ps, max 42.6 ps over 49 points */
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00136793, 0.00374245, 0.0102388, 0.0280118, 0.0766363, 0.209666");
                    values("0.08195707, 0.08708891, 0.09843529, 0.1232328, 0.1825276, 0.3403331, 0.7718934", \
                        "0.08586877, 0.0909987, 0.1023342, 0.1271274, 0.186422, 0.3442572, 0.775754", \
                        "0.0964675, 0.1015937, 0.1129182, 0.1377229, 0.1970148, 0.3548524, 0.7863888", \
                        "0.1243709, 0.1295271, 0.1409474, 0.1658383, 0.2251651, 0.3829805, 0.8145227", \
                        "0.1768444, 0.1828714, 0.1957427, 0.2222827, 0.2826026, 0.4404242, 0.8718901", \
                        "0.2563142, 0.2638273, 0.2797413, 0.3101835, 0.3732409, 0.5321309, 0.9635689", \
                        "0.3861305, 0.3954253, 0.41521, 0.4525514, 0.5217429, 0.6815757, 1.113683");
                }
                /* linear model: delay = 0.1075 ns + 9.608 kOhm * Cload + 0.044 * input_transition; fit error rms 21.5 ps, max 35.5 ps over 49 points */
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00136793, 0.00374245, 0.0102388, 0.0280118, 0.0766363, 0.209666");
                    values("0.09153466, 0.1006993, 0.124536, 0.1878532, 0.3587307, 0.8248259, 2.099482", \
                        "0.09361694, 0.1027624, 0.1265964, 0.1899179, 0.3608368, 0.8269145, 2.101618", \
                        "0.1026377, 0.1117508, 0.1355407, 0.1988335, 0.3698857, 0.8360194, 2.110771", \
                        "0.1237062, 0.1328418, 0.1565635, 0.2198052, 0.3910407, 0.8574994, 2.132395", \
                        "0.1511949, 0.16072, 0.184612, 0.2479065, 0.4193331, 0.8861345, 2.161142", \
                        "0.1670443, 0.1789783, 0.2050393, 0.2684688, 0.4399034, 0.9069936, 2.182327", \
                        "0.1420905, 0.1576597, 0.1902375, 0.2576634, 0.4296439, 0.896978, 2.172666");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00136793, 0.00374245, 0.0102388, 0.0280118, 0.0766363, 0.209666");
                    values("0.01783191, 0.02189784, 0.03210967, 0.05798809, 0.1310335, 0.339437, 0.9143313", \
                        "0.01783661, 0.0218791, 0.0321589, 0.05801164, 0.131075, 0.3394432, 0.9143761", \
                        "0.017844, 0.02188968, 0.03210737, 0.0579904, 0.1310534, 0.339584, 0.9144131", \
                        "0.01822174, 0.02222086, 0.03229512, 0.05807396, 0.1311439, 0.3396654, 0.9143516", \
                        "0.02298406, 0.02704289, 0.03660326, 0.06145249, 0.1324742, 0.3395649, 0.9143623", \
                        "0.03140565, 0.03608884, 0.04639416, 0.06996053, 0.1374183, 0.3415706, 0.914616", \
                        "0.04290537, 0.0486385, 0.06098153, 0.085566, 0.1478435, 0.3446248, 0.9160034");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00136793, 0.00374245, 0.0102388, 0.0280118, 0.0766363, 0.209666");
                    values("0.02989902, 0.04148232, 0.07409379, 0.1648674, 0.4149253, 1.098524, 2.969167", \
                        "0.03000311, 0.04150234, 0.07407465, 0.1649327, 0.4150758, 1.09889, 2.969242", \
                        "0.03013034, 0.04155903, 0.07410001, 0.1649034, 0.4150285, 1.098869, 2.969293", \
                        "0.03076826, 0.04210171, 0.07437043, 0.1650505, 0.4148745, 1.098856, 2.969186", \
                        "0.03452193, 0.04486585, 0.07548125, 0.1655622, 0.4152626, 1.098887, 2.969227", \
                        "0.04552859, 0.05478802, 0.08130277, 0.1665736, 0.4154911, 1.099151, 2.969289", \
                        "0.05905918, 0.07005692, 0.09592099, 0.1737769, 0.4168491, 1.099412, 2.969545");
                }
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                /* linear model: delay = 0.1066 ns + 3.287 kOhm * Cload + 0.003 * input_transition; fit error rms 14.5 ps, max 25.2 ps over 49 points */
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00136793, 0.00374245, 0.0102388, 0.0280118, 0.0766363, 0.209666");
                    values("0.08622108, 0.09134292, 0.1027108, 0.1276204, 0.187101, 0.3451277, 0.7769664", \
                        "0.09018634, 0.09532144, 0.1066808, 0.131614, 0.1911424, 0.3492051, 0.7810404", \
                        "0.09837246, 0.1034956, 0.1148553, 0.1397997, 0.1993863, 0.3575219, 0.7894091", \
                        "0.1098634, 0.1149859, 0.1263446, 0.1512217, 0.2107893, 0.3689739, 0.8008903", \
                        "0.1211958, 0.1263316, 0.1377527, 0.162665, 0.2221777, 0.3803225, 0.812277", \
                        "0.1240918, 0.1292433, 0.1407199, 0.1658315, 0.2255352, 0.3837612, 0.8158315", \
                        "0.09237282, 0.09775342, 0.1096173, 0.1351741, 0.1956341, 0.3547659, 0.7874404");
                }
                /* linear model: delay = 0.1275 ns + 9.550 kOhm * Cload + 0.018 * input_transition; fit error rms 19.4 ps, max 27.8 ps over 49 points */
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00136793, 0.00374245, 0.0102388, 0.0280118, 0.0766363, 0.209666");
                    values("0.1086407, 0.1178003, 0.1416858, 0.204947, 0.3739005, 0.8362031, 2.108002", \
                        "0.1130477, 0.1221945, 0.1460777, 0.2093328, 0.3784489, 0.8407307, 2.112319", \
                        "0.1241558, 0.1332933, 0.1571504, 0.220428, 0.3899146, 0.8522494, 2.123618", \
                        "0.1447198, 0.1538683, 0.1776953, 0.2409802, 0.4110152, 0.873813, 2.144665", \
                        "0.1613299, 0.1704529, 0.1942233, 0.257446, 0.4278765, 0.8910917, 2.161303", \
                        "0.1676537, 0.1767851, 0.2005933, 0.2638105, 0.4343232, 0.8976318, 2.166754", \
                        "0.1417208, 0.1508643, 0.1746393, 0.2374992, 0.4078164, 0.8710287, 2.138452");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00136793, 0.00374245, 0.0102388, 0.0280118, 0.0766363, 0.209666");
                    values("0.01786603, 0.02193502, 0.03198123, 0.05789022, 0.1310098, 0.3394035, 0.9140492", \
                        "0.01787046, 0.02196801, 0.03200838, 0.05789184, 0.1309995, 0.3394228, 0.9142914", \
                        "0.01784601, 0.02197264, 0.03202902, 0.05792543, 0.1309391, 0.3394515, 0.9141317", \
                        "0.01788509, 0.02193982, 0.03206461, 0.05802716, 0.1310094, 0.3396277, 0.9143009", \
                        "0.0179676, 0.02207789, 0.0321828, 0.0581498, 0.1310074, 0.3395109, 0.9142871", \
                        "0.01846309, 0.02254153, 0.03262956, 0.05844891, 0.1312282, 0.3393536, 0.9141499", \
                        "0.02090461, 0.02491131, 0.0347361, 0.0599324, 0.1317801, 0.3394665, 0.9139267");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00136793, 0.00374245, 0.0102388, 0.0280118, 0.0766363, 0.209666");
                    values("0.02992047, 0.04156034, 0.07402318, 0.1649411, 0.4147373, 1.098876, 2.969296", \
                        "0.02987769, 0.04150688, 0.0740294, 0.1649948, 0.4148237, 1.098844, 2.969247", \
                        "0.02987161, 0.04147402, 0.0740223, 0.1649253, 0.4151511, 1.098885, 2.969297", \
                        "0.02988499, 0.04150821, 0.07403191, 0.1648768, 0.4151263, 1.098558, 2.96929", \
                        "0.02980618, 0.0413868, 0.07380162, 0.1648137, 0.4148739, 1.098666, 2.969297", \
                        "0.02994707, 0.04152497, 0.07393889, 0.1647069, 0.4145588, 1.098701, 2.969245", \
                        "0.03012699, 0.04161016, 0.0737067, 0.1638832, 0.4137197, 1.098188, 2.969064");
                }
                related_pin : "WL";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                /* linear model: delay = 0.0921 ns + 3.321 kOhm * Cload + 0.218 * input_transition; fit error rms 19.2 ps, max 37.7 ps over 49 points */
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00136793, 0.00374245, 0.0102388, 0.0280118, 0.0766363, 0.209666");
                    values("0.07436406, 0.07915276, 0.09027578, 0.1153594, 0.1760609, 0.3358206, 0.7689555", \
                        "0.07899825, 0.08380771, 0.09493627, 0.1200366, 0.1807365, 0.3404872, 0.773601", \
                        "0.09105697, 0.09586216, 0.1070003, 0.132121, 0.1928346, 0.3525768, 0.785702", \
                        "0.1199266, 0.12474, 0.1359176, 0.1611348, 0.2219124, 0.3816878, 0.8148308", \
                        "0.1727704, 0.1779513, 0.189811, 0.2159063, 0.2771665, 0.4369207, 0.8700725", \
                        "0.254548, 0.2606369, 0.2742086, 0.3023807, 0.3649668, 0.5252052, 0.958065", \
                        "0.3871841, 0.3944137, 0.4107012, 0.4432473, 0.5090788, 0.6695152, 1.102624");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2("0.0005, 0.00136793, 0.00374245, 0.0102388, 0.0280118, 0.0766363, 0.209666");
                    values("0.02905424, 0.03255045, 0.04303505, 0.07228104, 0.1476117, 0.3559628, 0.9304281", \
                        "0.02905853, 0.03254414, 0.04302127, 0.07227551, 0.1476203, 0.3559433, 0.9304505", \
                        "0.02902954, 0.03255684, 0.04300784, 0.07227287, 0.1476152, 0.3560742, 0.930452", \
                        "0.02930644, 0.03279967, 0.04315228, 0.07232658, 0.14764, 0.3560825, 0.9304383", \
                        "0.03542768, 0.03825994, 0.04755393, 0.07501678, 0.1485946, 0.3561178, 0.9304247", \
                        "0.04934635, 0.05101577, 0.05835106, 0.08224265, 0.1522335, 0.3574443, 0.9303929", \
                        "0.06861126, 0.07036906, 0.07635936, 0.09634515, 0.1600349, 0.3600089, 0.9319422");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
    }
}
