/* Made-up library header for the Liberty reader tests */
library ("test_header") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    operating_conditions ("test") {
        voltage : 9.0000000000;
        temperature : 99.000000000;
    }
    /* Thresholds,
       as the kit writes them */
    input_threshold_pct_fall : 45.000000000;
    input_threshold_pct_rise : 55.000000000;
    nom_temperature : 30.000000000;
    nom_voltage : 1.7000000000;
    output_threshold_pct_fall : 40.000000000;
    output_threshold_pct_rise : 60.000000000;
    slew_derate_from_library : 0.5000000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_lower_threshold_pct_rise : 30.000000000;
    slew_upper_threshold_pct_fall :  90.00000000;
    slew_upper_threshold_pct_rise :  70.00000000;

    cell ("test_inv_1") {
        area : 3.75;
        nom_voltage : 5.0;
    }
}
