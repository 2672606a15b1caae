/* zuloom__ss_100C_1v60 -- zuloom, corner ss (model ss, 100 C, 1.60 V).
   Written by zu::char (zu/char, zu/views/liberty.tcl); do not edit.  Cells extracted from their
   layouts with capacitance (Magic), devices given sa/sb/sd of the kit's CDL, simulated in ngspice
   with the kit's conventions: ideal ramp inputs, delay at 50 %, slew
   20-80 %, each cell on the index grid of its kit peer at this corner
   (zuloom__buf_4: buf_4, zuloom__cfglat_1: cfglat_1; peers: sky130_fd_sc_hd__buf_4, sky130_fd_sc_hd__dlrtp_1).
   Constraints: bisection (14 steps), violation when the delay to the output
   degrades by the peer's violation_delay_degrade_pct (10.000000000 %) (setup, recovery, pulse width) or
   the output moves by more than 10 % of the supply (hold, removal), at the grid's smallest load.
*/
library ("zuloom__ss_100C_1v60") {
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
    default_max_transition : 5;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.60;
        process : 1.0000000000;
        temperature : 100;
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
    voltage_map("VPB", 1.60);
    voltage_map("VPWR", 1.60);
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
    nom_temperature : 100;
    nom_voltage : 1.60;
    slew_derate_from_library : 1.0000000000;
    cell ("zuloom__buf_4") {
        leakage_power () {
            value : 0.028414448;
            when : "!A";
        }
        leakage_power () {
            value : 0.019511664;
            when : "A";
        }
        area : 7.507200;
        cell_footprint : "zuloom__buf";
        cell_leakage_power : 0.023963056;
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
            capacitance : 0.0021087125;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0020465875;
            max_transition : 5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0021708375;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2("0.0005, 0.00182761, 0.00668032, 0.0244181, 0.0892535, 0.326241, 1.19248");
                    values("0.02278288, 0.021246899, 0.01555879, -0.005987328, -0.08799296, -0.39092608, -1.499591", \
                        "0.02267152, 0.021132659, 0.01544535, -0.006061088, -0.08808448, -0.3910328, -1.4997003", \
                        "0.02247056, 0.020923379, 0.01522519, -0.006365248, -0.08831456, -0.39124768, -1.4999034", \
                        "0.02222896, 0.020654579, 0.01487367, -0.006877248, -0.08877376, -0.39154624, -1.5001459", \
                        "0.02221872, 0.020563699, 0.01457639, -0.007475168, -0.08934144, -0.3918192, -1.5002485", \
                        "0.02344784, 0.021642739, 0.01532279, -0.007169888, -0.08932, -0.3916256, -1.4998155", \
                        "0.02791328, 0.025906259, 0.01905687, -0.004239808, -0.0870808, -0.38957152, -1.4975571");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2("0.0005, 0.00182761, 0.00668032, 0.0244181, 0.0892535, 0.326241, 1.19248");
                    values("0.01851888, 0.020416179, 0.02702839, 0.050671232, 0.13452352, 0.43810912, 1.5470496", \
                        "0.01841472, 0.020279539, 0.02693575, 0.050563872, 0.13435232, 0.43805792, 1.5469536", \
                        "0.0182288, 0.020070579, 0.02671191, 0.050275552, 0.13408352, 0.43784992, 1.5467616", \
                        "0.01789072, 0.019682899, 0.02619671, 0.049600192, 0.13352192, 0.43743712, 1.5464576", \
                        "0.0178192, 0.019569299, 0.02593511, 0.049097312, 0.13285952, 0.43704032, 1.5462496", \
                        "0.01876688, 0.020427699, 0.02662647, 0.049480992, 0.13296992, 0.43715872, 1.5466016", \
                        "0.02274544, 0.024246899, 0.03017767, 0.052716992, 0.13572832, 0.43942752, 1.5490016");
                }
                related_pin : "A";
            }
            max_capacitance : 1.19248;
            max_transition : 3.771271;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                /* linear model: delay = 0.2176 ns + 1.410 kOhm * Cload + 0.218 * input_transition; fit error rms 80.6 ps, max 184.5 ps over 49 points */
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2("0.0005, 0.00182761, 0.00668032, 0.0244181, 0.0892535, 0.326241, 1.19248");
                    values("0.149285, 0.1545765, 0.1699669, 0.2083034, 0.3080878, 0.6341007, 1.817233", \
                        "0.157238, 0.1625541, 0.1778023, 0.2163045, 0.316061, 0.6420458, 1.825187", \
                        "0.1804419, 0.1857346, 0.2010546, 0.239416, 0.3392371, 0.6653128, 1.848352", \
                        "0.2480501, 0.2532993, 0.268626, 0.3068626, 0.4067344, 0.7328915, 1.916077", \
                        "0.4162369, 0.422595, 0.4399209, 0.4819002, 0.5844503, 0.910863, 2.094039", \
                        "0.705425, 0.7145443, 0.7397563, 0.7962032, 0.9144441, 1.24587, 2.428183", \
                        "1.156459, 1.169915, 1.206654, 1.28943, 1.447145, 1.796809, 2.977706");
                }
                /* linear model: delay = 0.1635 ns + 2.226 kOhm * Cload + 0.157 * input_transition; fit error rms 67.2 ps, max 140.1 ps over 49 points */
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2("0.0005, 0.00182761, 0.00668032, 0.0244181, 0.0892535, 0.326241, 1.19248");
                    values("0.1060634, 0.1113031, 0.1270945, 0.1720324, 0.3175902, 0.8401561, 2.747938", \
                        "0.1138363, 0.1190844, 0.1348269, 0.179785, 0.3254055, 0.8479923, 2.755737", \
                        "0.1360297, 0.141265, 0.1569898, 0.2018378, 0.3472891, 0.8701626, 2.777906", \
                        "0.1987451, 0.2040269, 0.2197632, 0.2644182, 0.4100372, 0.9331021, 2.841031", \
                        "0.3234838, 0.3308093, 0.3502961, 0.399284, 0.5457716, 1.068917, 2.976965", \
                        "0.5238105, 0.5348618, 0.5642645, 0.6279728, 0.7801404, 1.302792, 3.210237", \
                        "0.8165804, 0.8327338, 0.8784802, 0.9765496, 1.160417, 1.682284, 3.588445");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2("0.0005, 0.00182761, 0.00668032, 0.0244181, 0.0892535, 0.326241, 1.19248");
                    values("0.02985576, 0.0331824, 0.04366197, 0.07568427, 0.1864304, 0.6104707, 2.18452", \
                        "0.02985637, 0.0331801, 0.04389978, 0.07600894, 0.1861219, 0.6104924, 2.184489", \
                        "0.02985394, 0.03319507, 0.04368047, 0.07575927, 0.1858893, 0.609857, 2.184557", \
                        "0.02990206, 0.03327295, 0.04378699, 0.07600453, 0.1857519, 0.6104884, 2.184562", \
                        "0.04038735, 0.04376211, 0.05376745, 0.08383401, 0.1894374, 0.6099337, 2.184515", \
                        "0.07059447, 0.07469161, 0.08702499, 0.1167338, 0.2138824, 0.6169514, 2.185006", \
                        "0.1261357, 0.1320745, 0.1485392, 0.1873134, 0.2767131, 0.6405027, 2.191846");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2("0.0005, 0.00182761, 0.00668032, 0.0244181, 0.0892535, 0.326241, 1.19248");
                    values("0.02708756, 0.03130123, 0.04616401, 0.0982664, 0.2994556, 1.044389, 3.768681", \
                        "0.02697033, 0.03142036, 0.04615493, 0.09812824, 0.2993762, 1.04422, 3.768716", \
                        "0.02713495, 0.03144582, 0.04618729, 0.09829346, 0.2995077, 1.044187, 3.768703", \
                        "0.02829238, 0.03249632, 0.04673916, 0.09838779, 0.2994831, 1.044409, 3.768616", \
                        "0.04220126, 0.04636029, 0.05945699, 0.1061473, 0.3006576, 1.044496, 3.768584", \
                        "0.0707811, 0.07567163, 0.0906423, 0.1322951, 0.3093503, 1.046435, 3.768707", \
                        "0.1208921, 0.130409, 0.1530855, 0.2029187, 0.3476393, 1.052351, 3.771271");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("zuloom__cfglat_1") {
        leakage_power () {
            value : 0.013010486;
            when : "!RESET_B&!D&!WL&!Q";
        }
        leakage_power () {
            value : 0.010390765;
            when : "!RESET_B&D&!WL&!Q";
        }
        leakage_power () {
            value : 0.012168394;
            when : "!RESET_B&D&WL&!Q";
        }
        leakage_power () {
            value : 0.014517541;
            when : "!RESET_B&!D&WL&!Q";
        }
        leakage_power () {
            value : 0.014522016;
            when : "RESET_B&!D&WL&!Q";
        }
        leakage_power () {
            value : 0.011225366;
            when : "RESET_B&D&WL&Q";
        }
        leakage_power () {
            value : 0.011373877;
            when : "RESET_B&D&!WL&Q";
        }
        leakage_power () {
            value : 0.014583774;
            when : "RESET_B&!D&!WL&Q";
        }
        leakage_power () {
            value : 0.013014717;
            when : "RESET_B&!D&!WL&!Q";
        }
        leakage_power () {
            value : 0.01039541;
            when : "RESET_B&D&!WL&!Q";
        }
        area : 11.260800;
        cell_footprint : "zuloom__cfglat";
        cell_leakage_power : 0.012520235;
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
            capacitance : 0.0028938969;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0031106937;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values("0.0015349232, 0.0015353648, 0.001535432, 0.0015354288, 0.001535592, 0.0015356192, 0.0015360672");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values("-0.001175032, -0.0011752576, -0.0011754296, -0.001175588, -0.0011754632, -0.0011752968, -0.0011750648");
                }
            }
            max_transition : 5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0026771;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 2.5, 5");
                    index_2("0.01, 2.5, 5");
                    values("0.081952239, 0.89380538, 1.3718726", \
                        "1.5260709, 2.4796743, 2.908799", \
                        "3.0135373, 4.3233695, 4.7719817");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 2.5, 5");
                    index_2("0.01, 2.5, 5");
                    values("0.087309453, 0.81096211, 1.1791738", \
                        "1.0425462, 1.6381335, 2.0228879", \
                        "2.0545099, 3.2999006, 3.7997822");
                }
                related_pin : "WL";
                timing_type : "setup_falling";
                violation_delay_degrade_pct : "10.0";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 2.5, 5");
                    index_2("0.01, 2.5, 5");
                    values("-0.024690755, 0.22812703, 0.62749023", \
                        "-0.39898478, -1.9896159, -2.5932495", \
                        "-0.48251953, -2.1534912, -3.7269613");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 2.5, 5");
                    index_2("0.01, 2.5, 5");
                    values("-0.026546224, -0.59342448, -0.79279785", \
                        "0.19601237, -0.64176432, -1.0389038", \
                        "0.35982056, -0.6215332, -1.1323242");
                }
                related_pin : "WL";
                timing_type : "hold_falling";
                violation_delay_degrade_pct : "10.0";
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0015518968;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015090625;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values("0.0018576, 0.00186072, 0.001862208, 0.001862336, 0.001858144, 0.001863472, 0.00186264");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values("-0.001856888, -0.001858, -0.0018598, -0.001861216, -0.00185808, -0.001859664, -0.001860008");
                }
            }
            max_transition : 5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015947312;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 2.5, 5");
                    index_2("0.01, 2.5, 5");
                    values("0.0038630609, 0.27020357, 0.37080492", \
                        "-0.65936074, -0.43458319, -0.33237438", \
                        "-0.98938167, -0.78693592, -0.69165349");
                }
                related_pin : "WL";
                timing_type : "recovery_falling";
                violation_delay_degrade_pct : "10.0";
            }
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 2.5, 5");
                    index_2("0.01, 2.5, 5");
                    values("0.088724772, -0.018863932, 0.049542236", \
                        "0.78984172, 0.56432292, 0.52023926", \
                        "1.1420715, 0.88803711, 0.81944987");
                }
                related_pin : "WL";
                timing_type : "removal_falling";
                violation_delay_degrade_pct : "10.0";
            }
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01, 2.5, 5");
                    values("0.15530944, 4.1666667, 8.3333333");
                }
                related_output_pin : "Q";
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : "10.0";
            }
        }
        pin ("WL") {
            capacitance : 0.0030994562;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0028483187;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values("0.0077375, 0.00754938, 0.00734326, 0.007247536, 0.007289372, 0.007490088, 0.008173116");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values("-0.0013674824, -0.0015114008, -0.0017001136, -0.0019075712, -0.0020119824, -0.0018821384, -0.0011136441");
                }
            }
            max_transition : 5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0033505937;
            timing () {
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.01, 2.5, 5");
                    values("0.12625983, 4.1666667, 8.3333333");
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
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values("0.009905376, 0.0087027616, 0.0050539392, -0.00588984, -0.038203296, -0.13355384, -0.41573694", \
                        "0.00985872, 0.0086519136, 0.0050152512, -0.005928688, -0.038237808, -0.13355547, -0.41569206", \
                        "0.009734304, 0.0085531296, 0.0048901632, -0.00605184, -0.038354576, -0.13357978, -0.41557794", \
                        "0.009583584, 0.0083855936, 0.0047476352, -0.006174944, -0.038484912, -0.13352309, -0.41509091", \
                        "0.009408928, 0.0082100416, 0.0045970272, -0.006266928, -0.03857136, -0.13355259, -0.41408845", \
                        "0.009409648, 0.0081950656, 0.0045756512, -0.006251984, -0.038506432, -0.13389664, -0.41374202", \
                        "0.009945344, 0.0087039296, 0.0050463232, -0.005795072, -0.038012928, -0.13349608, -0.41518821");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values("0.00376184, 0.0050640736, 0.0088595872, 0.01989328, 0.051992256, 0.14452544, 0.4131328", \
                        "0.003725776, 0.0050354336, 0.0088303392, 0.0198648, 0.052007616, 0.14460224, 0.4132944", \
                        "0.003639984, 0.0049258176, 0.0087470592, 0.01977008, 0.051943776, 0.14476224, 0.4136704", \
                        "0.003509296, 0.0048073056, 0.0085928032, 0.01962864, 0.051914016, 0.14521824, 0.4147216", \
                        "0.003426, 0.0047126816, 0.0084836512, 0.01952208, 0.051919296, 0.14627744, 0.4176144", \
                        "0.003672384, 0.0049452736, 0.0086946272, 0.0197144, 0.052144416, 0.14759264, 0.4237456", \
                        "0.004779104, 0.0060309856, 0.0097423872, 0.0207024, 0.053128576, 0.14877984, 0.4303184");
                }
                related_pin : "D";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values("0.008674896, 0.0074706496, 0.0038246592, -0.00699816, -0.039289648, -0.13479627, -0.41720162", \
                        "0.008546128, 0.0073380096, 0.0036949952, -0.007176672, -0.039415776, -0.1349036, -0.41726498", \
                        "0.0082532, 0.0070080896, 0.0033555872, -0.007508672, -0.039706288, -0.13515981, -0.41750898", \
                        "0.007776544, 0.0065539936, 0.0028909632, -0.008007872, -0.040171136, -0.1355517, -0.41785971", \
                        "0.007451696, 0.0062564576, 0.0026015392, -0.008342448, -0.04056848, -0.13589245, -0.41812907", \
                        "0.00759976, 0.0063980096, 0.0027553472, -0.008189152, -0.040564848, -0.13598165, -0.4181616", \
                        "0.00890816, 0.0076974176, 0.0040566432, -0.006865328, -0.039337824, -0.13509974, -0.4174627");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values("0.004026368, 0.0053275616, 0.0091242432, 0.02013104, 0.051954336, 0.14394464, 0.412208", \
                        "0.00394168, 0.0052371616, 0.0090330752, 0.02004352, 0.051889536, 0.14391424, 0.4122608", \
                        "0.003805792, 0.0051062656, 0.0088759232, 0.01991472, 0.051810496, 0.14403424, 0.4125536", \
                        "0.003577024, 0.0049090976, 0.0086849792, 0.01973616, 0.051781696, 0.14452864, 0.4135264", \
                        "0.003466352, 0.0047678656, 0.0085609632, 0.01958896, 0.051816416, 0.14566944, 0.416536", \
                        "0.003542912, 0.0048448736, 0.0086384032, 0.01967712, 0.051990176, 0.14694784, 0.4226576", \
                        "0.004229744, 0.0055353536, 0.0093114912, 0.0203504, 0.052705216, 0.14793024, 0.4285984");
                }
                related_pin : "WL";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values("0.013830144, 0.012614378, 0.0089562912, -0.001946592, -0.034258048, -0.12977173, -0.41213235", \
                        "0.01373008, 0.012517642, 0.0088646912, -0.002036416, -0.03435208, -0.12987533, -0.41223254", \
                        "0.01359008, 0.012383898, 0.0087415712, -0.00216384, -0.034483312, -0.13001718, -0.41237571", \
                        "0.01339072, 0.012176138, 0.0085578272, -0.002306784, -0.034609664, -0.13014458, -0.41250299", \
                        "0.01308432, 0.011892602, 0.0083146272, -0.002462096, -0.034681616, -0.13018427, -0.41252958", \
                        "0.013071536, 0.011868938, 0.0082909952, -0.002435568, -0.03455176, -0.12998878, -0.41231562", \
                        "0.0139736, 0.012755274, 0.0091479712, -0.00159, -0.033639568, -0.12897195, -0.41125811");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values("0.005769504, 0.0070808256, 0.010916467, 0.02193792, 0.054133696, 0.14685824, 0.4156432", \
                        "0.005698848, 0.0070102656, 0.010844787, 0.02186992, 0.054091296, 0.14688544, 0.4157584", \
                        "0.005574032, 0.0068842336, 0.010707987, 0.0217584, 0.054008096, 0.14698944, 0.41608", \
                        "0.00538712, 0.0066935456, 0.010495667, 0.02155328, 0.053899776, 0.14740064, 0.4171632", \
                        "0.00524568, 0.0065377536, 0.010320531, 0.02137744, 0.053809536, 0.14834464, 0.4201248", \
                        "0.005317552, 0.0065951296, 0.010350707, 0.02138992, 0.053837376, 0.14933824, 0.4260224", \
                        "0.006233072, 0.0074930496, 0.011219347, 0.02221504, 0.054647936, 0.15030784, 0.4319808");
                }
                related_pin : "RESET_B";
            }
            max_capacitance : 0.333415;
            max_transition : 9.183441;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                /* linear model: delay = 0.2571 ns + 7.499 kOhm * Cload + 0.287 * input_transition; fit error rms 78.7 ps, max 176.9 ps over 49 points */
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values("0.2052047, 0.2175865, 0.2472067, 0.3187369, 0.5115695, 1.063449, 2.664879", \
                        "0.2113849, 0.2237463, 0.2533761, 0.3249003, 0.5178475, 1.07044, 2.672592", \
                        "0.2325839, 0.244917, 0.2745439, 0.3460657, 0.5392897, 1.093586, 2.697725", \
                        "0.3026595, 0.3150257, 0.3447261, 0.4163541, 0.60985, 1.168022, 2.77799", \
                        "0.4972229, 0.5104863, 0.5419091, 0.6149873, 0.8090737, 1.373118, 2.99919", \
                        "0.879908, 0.8975809, 0.9364242, 1.018773, 1.218383, 1.787155, 3.443421", \
                        "1.553831, 1.580137, 1.635755, 1.74029, 1.954626, 2.525231, 4.203718");
                }
                /* linear model: delay = 0.2928 ns + 19.241 kOhm * Cload + 0.241 * input_transition; fit error rms 73.8 ps, max 151.6 ps over 49 points */
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values("0.2526044, 0.2738213, 0.3321087, 0.4981569, 0.9837412, 2.417523, 6.656413", \
                        "0.2541297, 0.2751986, 0.3335242, 0.4995796, 0.9851683, 2.418961, 6.657849", \
                        "0.2713304, 0.2924773, 0.3507964, 0.5168959, 1.002585, 2.436396, 6.675239", \
                        "0.3403994, 0.3614841, 0.4196882, 0.5857582, 1.071858, 2.505782, 6.744553", \
                        "0.5234353, 0.5446903, 0.6034144, 0.7697021, 1.256392, 2.691065, 6.92997", \
                        "0.8673101, 0.8909308, 0.9514396, 1.118505, 1.606627, 3.041981, 7.281456", \
                        "1.413897, 1.449769, 1.526147, 1.69906, 2.186388, 3.623388, 7.864066");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values("0.04004372, 0.05029875, 0.07861095, 0.1590344, 0.407996, 1.160459, 3.387834", \
                        "0.04008387, 0.0503961, 0.07861388, 0.1590186, 0.4078059, 1.16038, 3.387716", \
                        "0.04010376, 0.05042738, 0.07868337, 0.1590116, 0.4078324, 1.160079, 3.387807", \
                        "0.04021399, 0.05040354, 0.07851902, 0.1590467, 0.4079439, 1.160303, 3.387715", \
                        "0.0452467, 0.05505129, 0.08225953, 0.1610093, 0.4082838, 1.160441, 3.387845", \
                        "0.06581166, 0.07576022, 0.1019682, 0.1768653, 0.4161444, 1.162079, 3.387799", \
                        "0.1070906, 0.11957, 0.1486349, 0.2182936, 0.4367816, 1.168377, 3.392272");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values("0.06721529, 0.09255331, 0.1690652, 0.4011333, 1.093051, 3.137944, 9.182914", \
                        "0.06726004, 0.09245228, 0.1689375, 0.401136, 1.092758, 3.137934, 9.182936", \
                        "0.06726156, 0.09248446, 0.1689049, 0.401133, 1.093127, 3.137998, 9.182916", \
                        "0.06745215, 0.09266492, 0.1690091, 0.4011402, 1.09288, 3.137996, 9.182989", \
                        "0.06988171, 0.09473785, 0.1702828, 0.4015532, 1.093119, 3.138, 9.182995", \
                        "0.083326, 0.1053595, 0.1759675, 0.4040349, 1.094754, 3.137994, 9.182995", \
                        "0.1348077, 0.1547612, 0.2104712, 0.4138578, 1.096091, 3.140547, 9.183441");
                }
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                /* linear model: delay = 0.2732 ns + 7.650 kOhm * Cload + 0.126 * input_transition; fit error rms 56.7 ps, max 109.4 ps over 49 points */
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values("0.2146602, 0.2269786, 0.2566393, 0.3284467, 0.5226469, 1.0907, 2.768582", \
                        "0.2227358, 0.2350404, 0.2646692, 0.336514, 0.530802, 1.098877, 2.776843", \
                        "0.2445404, 0.2568417, 0.2864223, 0.3583134, 0.5528425, 1.121118, 2.799167", \
                        "0.3012363, 0.3135599, 0.3431006, 0.4148729, 0.6095808, 1.178246, 2.856467", \
                        "0.4085348, 0.4209094, 0.4505927, 0.5221952, 0.7165368, 1.28542, 2.96399", \
                        "0.5893709, 0.6019271, 0.6319949, 0.7040181, 0.8979523, 1.466451, 3.14524", \
                        "0.8469806, 0.8606964, 0.8926114, 0.9667588, 1.161499, 1.72943, 3.40802");
                }
                /* linear model: delay = 0.3468 ns + 19.177 kOhm * Cload + 0.127 * input_transition; fit error rms 64.9 ps, max 116.6 ps over 49 points */
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values("0.2940717, 0.3151984, 0.373592, 0.5395244, 1.021348, 2.448801, 6.683683", \
                        "0.3018535, 0.3229553, 0.3813462, 0.5472914, 1.029178, 2.456375, 6.690959", \
                        "0.3248587, 0.3459768, 0.4043159, 0.5702701, 1.052459, 2.479368, 6.713401", \
                        "0.3919001, 0.4130358, 0.4713103, 0.6373711, 1.120604, 2.547422, 6.780348", \
                        "0.5101465, 0.5311972, 0.5895274, 0.7555264, 1.239931, 2.667341, 6.898672", \
                        "0.6912714, 0.7123475, 0.7705549, 0.9365779, 1.421515, 2.849925, 7.079183", \
                        "0.939499, 0.9605922, 1.019, 1.185042, 1.670533, 3.100055, 7.326461");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values("0.04018677, 0.05057632, 0.07835509, 0.158806, 0.407593, 1.160084, 3.387766", \
                        "0.04017092, 0.05056408, 0.07835927, 0.1588086, 0.4079655, 1.160453, 3.387739", \
                        "0.04021416, 0.05061965, 0.07842175, 0.1588154, 0.407529, 1.160442, 3.387757", \
                        "0.04019869, 0.05063076, 0.07843453, 0.1589102, 0.4078523, 1.160101, 3.387719", \
                        "0.04048155, 0.05073446, 0.07872088, 0.1590874, 0.4079023, 1.160454, 3.387839", \
                        "0.04164397, 0.05166266, 0.07953359, 0.1596084, 0.407783, 1.160423, 3.387848", \
                        "0.04786358, 0.05801043, 0.08484348, 0.1631347, 0.4086789, 1.160336, 3.387701");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values("0.06724043, 0.0924126, 0.1689348, 0.4010693, 1.093063, 3.137993, 9.182936", \
                        "0.06727494, 0.09243757, 0.1689481, 0.4010416, 1.093097, 3.137974, 9.182919", \
                        "0.06718457, 0.09246058, 0.168923, 0.4011707, 1.093022, 3.137941, 9.182914", \
                        "0.06706468, 0.09240287, 0.1689245, 0.4011706, 1.092884, 3.138, 9.182987", \
                        "0.06700251, 0.09237114, 0.1688595, 0.4011361, 1.093132, 3.137969, 9.182981", \
                        "0.06733147, 0.09241999, 0.1689361, 0.4007595, 1.092692, 3.137955, 9.182964", \
                        "0.06783744, 0.09281686, 0.1691394, 0.4005544, 1.09205, 3.136979, 9.18277");
                }
                related_pin : "WL";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                /* linear model: delay = 0.2286 ns + 7.702 kOhm * Cload + 0.219 * input_transition; fit error rms 72.7 ps, max 154.5 ps over 49 points */
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values("0.1684546, 0.1799352, 0.2087833, 0.2812906, 0.4789669, 1.050455, 2.730606", \
                        "0.1759055, 0.1873875, 0.2162484, 0.2887354, 0.4863715, 1.057863, 2.738013", \
                        "0.1987779, 0.2102803, 0.2391838, 0.3116755, 0.5092645, 1.080717, 2.760888", \
                        "0.2664177, 0.2779643, 0.307022, 0.3797261, 0.5774081, 1.148851, 2.829113", \
                        "0.4345519, 0.4468826, 0.4774853, 0.5519567, 0.7499682, 1.32158, 3.001986", \
                        "0.7321775, 0.7472294, 0.7827841, 0.863452, 1.06507, 1.6375, 3.317144", \
                        "1.217629, 1.238369, 1.286153, 1.383232, 1.594632, 2.167524, 3.848093");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values("0.05252326, 0.06288161, 0.09321641, 0.1834722, 0.4459508, 1.198628, 3.425179", \
                        "0.052541, 0.06286046, 0.09320118, 0.1832683, 0.4459553, 1.198685, 3.425175", \
                        "0.05253678, 0.06271988, 0.09318703, 0.1834275, 0.4459297, 1.198849, 3.425189", \
                        "0.05252526, 0.06288559, 0.09320855, 0.1833708, 0.4459472, 1.198845, 3.425099", \
                        "0.05966458, 0.06974453, 0.09865999, 0.1862971, 0.4463108, 1.198887, 3.425116", \
                        "0.08554652, 0.09411892, 0.1206853, 0.2025471, 0.4540492, 1.201228, 3.425234", \
                        "0.1506848, 0.1549957, 0.1763496, 0.2461213, 0.4752401, 1.209203, 3.429934");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
    }
}
