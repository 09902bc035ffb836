/* Test input for tests/test_chain.py, not kit values. The tables are made up and are planes in
   slew s (ns) and load c (pF), so a path through them can be computed exactly:
   case_inv_a cell_rise 0.020 + 0.30 s + 4.0 c, cell_fall 0.015 + 0.25 s + 3.0 c,
              rise_transition 0.010 + 0.50 s + 8.0 c, fall_transition 0.008 + 0.40 s + 6.0 c
   case_inv_b cell_rise 0.030 + 0.20 s + 5.0 c, cell_fall 0.010 + 0.35 s + 2.0 c,
              rise_transition 0.012 + 0.30 s + 9.0 c, fall_transition 0.006 + 0.45 s + 5.0 c */
library ("chain_case") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    default_operating_conditions : "case_tt";
    operating_conditions ("case_tt") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0.0);
    lu_table_template ("case_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1, 1.0");
        index_2 ("0.001, 0.01, 0.1");
    }

    cell ("case_inv_a") {
        area : 3.7536;
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; }
        pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pin ("A") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.0019;
            rise_capacitance : 0.0020;
            fall_capacitance : 0.0018;
            rise_capacitance_range (0.0016, 0.0024);
            fall_capacitance_range (0.0015, 0.0022);
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("case_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.027, 0.063, 0.423", "0.054, 0.09, 0.45", "0.324, 0.36, 0.72");
                }
                cell_fall ("case_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0205, 0.0475, 0.3175", "0.043, 0.07, 0.34", "0.268, 0.295, 0.565");
                }
                rise_transition ("case_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.023, 0.095, 0.815", "0.068, 0.14, 0.86", "0.518, 0.59, 1.31");
                }
                fall_transition ("case_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.018, 0.072, 0.612", "0.054, 0.108, 0.648", "0.414, 0.468, 1.008");
                }
            }
        }
    }

    cell ("case_inv_b") {
        area : 3.7536;
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; }
        pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pin ("A") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.0028;
            rise_capacitance : 0.0030;
            fall_capacitance : 0.0026;
            rise_capacitance_range (0.0025, 0.0036);
            fall_capacitance_range (0.0021, 0.0031);
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("case_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.037, 0.082, 0.532", "0.055, 0.1, 0.55", "0.235, 0.28, 0.73");
                }
                cell_fall ("case_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0155, 0.0335, 0.2135", "0.047, 0.065, 0.245", "0.362, 0.38, 0.56");
                }
                rise_transition ("case_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.024, 0.105, 0.915", "0.051, 0.132, 0.942", "0.321, 0.402, 1.212");
                }
                fall_transition ("case_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0155, 0.0605, 0.5105", "0.056, 0.101, 0.551", "0.461, 0.506, 0.956");
                }
            }
        }
    }
}
