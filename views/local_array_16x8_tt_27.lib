/* Liberty of local_array_16x8 at tt_27, written by tools/liberty.tcl from ngspice runs on the
   extraction build/extracted/local_array_16x8.spice at 1.0 V. Generated; do not edit. */
library (local_array_16x8_tt_27) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1uA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_voltage : 1.0;
    nom_temperature : 27;
    operating_conditions (tt_27) {
        process : 1;
        voltage : 1.0;
        temperature : 27;
    }
    default_operating_conditions : tt_27;
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    voltage_map (VDD, 1.0);
    voltage_map (VDDWB, 1.0);
    voltage_map (VSS, 0);
    lu_table_template (read_delay) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.1, 0.4, 1");
        index_2 ("0.05, 0.15, 0.4");
    }
    lu_table_template (write_constraint) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.1, 0.8");
        index_2 ("0.1, 0.8");
    }
    type (WWL_bus) {
        base_type : array;
        data_type : bit;
        bit_width : 16;
        bit_from : 15;
        bit_to : 0;
        downto : true;
    }
    type (RWL_bus) {
        base_type : array;
        data_type : bit;
        bit_width : 16;
        bit_from : 15;
        bit_to : 0;
        downto : true;
    }
    type (CLE_bus) {
        base_type : array;
        data_type : bit;
        bit_width : 8;
        bit_from : 7;
        bit_to : 0;
        downto : true;
    }
    type (WD_bus) {
        base_type : array;
        data_type : bit;
        bit_width : 8;
        bit_from : 7;
        bit_to : 0;
        downto : true;
    }
    type (GRBL_bus) {
        base_type : array;
        data_type : bit;
        bit_width : 8;
        bit_from : 7;
        bit_to : 0;
        downto : true;
    }
    cell (local_array_16x8) {
        area : 4649.1030;
        is_macro_cell : true;
        dont_use : true;
        dont_touch : true;
        cell_leakage_power : 77.993;
        leakage_power () {
            related_pg_pin : VDD;
            value : 77.571;
        }
        leakage_power () {
            related_pg_pin : VDDWB;
            value : 0.42258;
        }
        bus (WWL) {
            bus_type : WWL_bus;
            direction : input;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            capacitance : 0.029593;
            rise_capacitance : 0.030022;
            fall_capacitance : 0.029165;
        }
        bus (RWL) {
            bus_type : RWL_bus;
            direction : input;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            capacitance : 0.013017;
            rise_capacitance : 0.012884;
            fall_capacitance : 0.013151;
        }
        bus (CLE) {
            bus_type : CLE_bus;
            direction : input;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            capacitance : 0.012613;
            rise_capacitance : 0.012491;
            fall_capacitance : 0.012735;
        }
        pin (DRN) {
            direction : input;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            capacitance : 0.097441;
            rise_capacitance : 0.096982;
            fall_capacitance : 0.0979;
        }
        pin (EQ) {
            direction : input;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            capacitance : 0.044956;
            rise_capacitance : 0.044961;
            fall_capacitance : 0.04495;
        }
        pin (PREB) {
            direction : input;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            capacitance : 0.024781;
            rise_capacitance : 0.024292;
            fall_capacitance : 0.025271;
        }
        pin (RDE) {
            direction : input;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            capacitance : 0.016834;
            rise_capacitance : 0.01661;
            fall_capacitance : 0.017058;
        }
        bus (WD) {
            bus_type : WD_bus;
            direction : input;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            capacitance : 0.0098053;
            rise_capacitance : 0.0098493;
            fall_capacitance : 0.0097613;
            timing () {
                related_bus_pins : "WWL";
                timing_type : setup_falling;
                rise_constraint (write_constraint) {
                    values ("1.239, 1.63", \
                        "1.676, 2.068");
                }
                fall_constraint (write_constraint) {
                    values ("1.88, 2.302", \
                        "2.333, 2.754");
                }
            }
            timing () {
                related_bus_pins : "WWL";
                timing_type : hold_falling;
                rise_constraint (write_constraint) {
                    values ("-1.105, -1.48", \
                        "-1.559, -1.934");
                }
                fall_constraint (write_constraint) {
                    values ("-1.652, -2.074", \
                        "-2.121, -2.543");
                }
            }
        }
        bus (GRBL) {
            bus_type : GRBL_bus;
            direction : output;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            driver_type : open_drain;
            timing () {
                related_bus_pins : "RWL";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_fall (read_delay) {
                    values ("2.6176, 3.8106, 6.6651", \
                        "2.7785, 3.9721, 6.8268", \
                        "3.1083, 4.3019, 7.1565");
                }
                fall_transition (read_delay) {
                    values ("0.89181, 2.3207, 6.0083", \
                        "0.89325, 2.3211, 6.0084", \
                        "0.89194, 2.3217, 6.0082");
                }
            }
        }
        pg_pin (VDDWB) {
            voltage_name : VDDWB;
            pg_type : primary_power;
        }
        pg_pin (VDD) {
            voltage_name : VDD;
            pg_type : primary_power;
        }
        pg_pin (VSS) {
            voltage_name : VSS;
            pg_type : primary_ground;
        }
    }
}
