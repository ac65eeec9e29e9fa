/* Liberty of local_array_16x8 at ss_m40, written by tools/liberty.tcl from ngspice runs on the
   extraction build/extracted/local_array_16x8.spice at 1.0 V. Generated; do not edit. */
library (local_array_16x8_ss_m40) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1uA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_voltage : 1.0;
    nom_temperature : -40;
    operating_conditions (ss_m40) {
        process : 1;
        voltage : 1.0;
        temperature : -40;
    }
    default_operating_conditions : ss_m40;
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
        cell_leakage_power : 0.81672;
        leakage_power () {
            related_pg_pin : VDD;
            value : 0.76055;
        }
        leakage_power () {
            related_pg_pin : VDDWB;
            value : 0.056164;
        }
        bus (WWL) {
            bus_type : WWL_bus;
            direction : input;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            capacitance : 0.029492;
            rise_capacitance : 0.02993;
            fall_capacitance : 0.029054;
        }
        bus (RWL) {
            bus_type : RWL_bus;
            direction : input;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            capacitance : 0.013037;
            rise_capacitance : 0.01293;
            fall_capacitance : 0.013143;
        }
        bus (CLE) {
            bus_type : CLE_bus;
            direction : input;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            capacitance : 0.010541;
            rise_capacitance : 0.01041;
            fall_capacitance : 0.010672;
        }
        pin (DRN) {
            direction : input;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            capacitance : 0.085135;
            rise_capacitance : 0.08486;
            fall_capacitance : 0.085411;
        }
        pin (EQ) {
            direction : input;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            capacitance : 0.043172;
            rise_capacitance : 0.043283;
            fall_capacitance : 0.043061;
        }
        pin (PREB) {
            direction : input;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            capacitance : 0.021511;
            rise_capacitance : 0.020963;
            fall_capacitance : 0.02206;
        }
        pin (RDE) {
            direction : input;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            capacitance : 0.016903;
            rise_capacitance : 0.016744;
            fall_capacitance : 0.017063;
        }
        bus (WD) {
            bus_type : WD_bus;
            direction : input;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            capacitance : 0.0096647;
            rise_capacitance : 0.0097737;
            fall_capacitance : 0.0095556;
            timing () {
                related_bus_pins : "WWL";
                timing_type : setup_falling;
                rise_constraint (write_constraint) {
                    values ("1.958, 2.411", \
                        "2.427, 2.879");
                }
                fall_constraint (write_constraint) {
                    values ("4.88, 5.395", \
                        "5.38, 5.88");
                }
            }
            timing () {
                related_bus_pins : "WWL";
                timing_type : hold_falling;
                rise_constraint (write_constraint) {
                    values ("-1.449, -1.886", \
                        "-1.934, -2.371");
                }
                fall_constraint (write_constraint) {
                    values ("-4.184, -4.668", \
                        "-4.511, -4.965");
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
                    values ("4.4617, 6.2479, 10.493", \
                        "4.6446, 6.4314, 10.676", \
                        "5.0231, 6.8098, 11.055");
                }
                fall_transition (read_delay) {
                    values ("1.2723, 3.4071, 8.7663", \
                        "1.2736, 3.4073, 8.7663", \
                        "1.2735, 3.4075, 8.7663");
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
