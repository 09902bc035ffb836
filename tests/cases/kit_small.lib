/* made-up library in the layout of a kit file, in ps and fF, for the kit reader tests */
library ("small_tt_025C_1v80") {
    define(driver_model,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "ff");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("ff_n40C_1v95") {
        voltage : 1.9500000000;
        process : 1.0000000000;
        temperature : -40.000000000;
    }
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    /* a comment that holds { and spans
       two lines } */
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("10.000000000, 100.00000000, 1000.0000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 8.3333333000, 16.666666700", \
            "0.0000000000, 83.333333000, 166.66666700", \
            "0.0000000000, 833.33333000, 1666.6666700");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.8000000000);
    driver_model : "ramp";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 30.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 70.000000000;

    cell ("small_inv") {
        area : 3.0000000000;
        pin ("A") {
            capacitance : 2.5000000000;
            direction : "input";
            fall_capacitance : 2.4000000000;
            rise_capacitance : 2.6000000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_rise ("del_1_2_3") {
                    index_1("10.000000000, 100.00000000");
                    index_2("0.5000000000, 5.0000000000, 50.000000000");
                    values("1.0, 2.0, 3.0", "4.0, 5.0, 6.0");
                }
                related_pin : "A";
            }
        }
    }

    cell ("small_split")
    {
        area : 4.0000000000;
        pin ("A") {
            direction : "input";
            capacitance : 1.0000000000;
        }
        pin ("B") {
            direction : "input";
            capacitance : 1.0000000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B)";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_2") {
                    index_1("10.000000000, 100.00000000");
                    index_2("0.5000000000, 5.0000000000");
                    values("1.0, 2.0", "3.0, 4.0");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise ("del_1_2_2") {
                    index_1("10.000000000, 100.00000000");
                    index_2("0.7000000000, 7.0000000000");
                    values("1.0, 2.0", "3.0, 4.0");
                }
            }
        }
    }

    cell ("small_garbled") {
        area : 5.0000000000;
        pin ("A") {
            direction : "input";
            capacitance : 1.0 2.0;
        }
    }
}
