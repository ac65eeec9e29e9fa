/* Liberty of local_array_16x8 at ff_125, written by tools/liberty.tcl from ngspice runs on the
   extraction build/extracted/local_array_16x8.spice at 1.0 V. Generated; do not edit. */
library (local_array_16x8_ff_125) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1uA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_voltage : 1.0;
    nom_temperature : 125;
    operating_conditions (ff_125) {
        process : 1;
        voltage : 1.0;
        temperature : 125;
    }
    default_operating_conditions : ff_125;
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
        cell_leakage_power : 19384;
        leakage_power () {
            related_pg_pin : VDD;
            value : 19364;
        }
        leakage_power () {
            related_pg_pin : VDDWB;
            value : 20.627;
        }
        bus (WWL) {
            bus_type : WWL_bus;
            direction : input;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            capacitance : 0.029348;
            rise_capacitance : 0.028902;
            fall_capacitance : 0.029794;
        }
        bus (RWL) {
            bus_type : RWL_bus;
            direction : input;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            capacitance : 0.013017;
            rise_capacitance : 0.01287;
            fall_capacitance : 0.013164;
        }
        bus (CLE) {
            bus_type : CLE_bus;
            direction : input;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            capacitance : 0.015231;
            rise_capacitance : 0.015129;
            fall_capacitance : 0.015332;
        }
        pin (DRN) {
            direction : input;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            capacitance : 0.11316;
            rise_capacitance : 0.11357;
            fall_capacitance : 0.11276;
        }
        pin (EQ) {
            direction : input;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            capacitance : 0.046753;
            rise_capacitance : 0.046674;
            fall_capacitance : 0.046832;
        }
        pin (PREB) {
            direction : input;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            capacitance : 0.028563;
            rise_capacitance : 0.028051;
            fall_capacitance : 0.029075;
        }
        pin (RDE) {
            direction : input;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            capacitance : 0.016672;
            rise_capacitance : 0.016303;
            fall_capacitance : 0.017042;
        }
        bus (WD) {
            bus_type : WD_bus;
            direction : input;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            capacitance : 0.0099508;
            rise_capacitance : 0.0099341;
            fall_capacitance : 0.0099674;
            timing () {
                related_bus_pins : "WWL";
                timing_type : setup_falling;
                rise_constraint (write_constraint) {
                    values ("0.943, 1.27", \
                        "1.38, 1.708");
                }
                fall_constraint (write_constraint) {
                    values ("1.224, 1.505", \
                        "1.66, 1.958");
                }
            }
            timing () {
                related_bus_pins : "WWL";
                timing_type : hold_falling;
                rise_constraint (write_constraint) {
                    values ("-0.871, -1.199", \
                        "-1.309, -1.636");
                }
                fall_constraint (write_constraint) {
                    values ("-1.09, -1.37", \
                        "-1.527, -1.809");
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
                    values ("1.8318, 2.7292, 4.8718", \
                        "1.9633, 2.8609, 5.0032", \
                        "2.2371, 3.1344, 5.2764");
                }
                fall_transition (read_delay) {
                    values ("0.71016, 1.8129, 4.6923", \
                        "0.71128, 1.8132, 4.6921", \
                        "0.70953, 1.8125, 4.6922");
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
