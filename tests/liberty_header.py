# Thresholds as the kit header gives them at tt 1.2 V 25 C
KIT_HEADER = {
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
    "slew_derate_from_library": 1,
}

# Units as liberty-parser gives them from the kit header
KIT_UNITS = {
    "time_unit": '"1ns"', "voltage_unit": '"1V"', "current_unit": '"1uA"', "pulling_resistance_unit": '"1kohm"',
    "leakage_power_unit": '"1pW"', "capacitive_load_unit": "[1, 'pf']",
}
