/* abtrack_hd__inv_1 Liberty excerpt */

/* Cut down from lib/abtrack_hd/lib/abtrack_hd__tt_025C_1v80.lib for the Liberty reader
   tests in tests/crosscheck.test, which write their garbled variants from it. The
   capacitance in pin Y's timing group and the pin A of tap_1 are decoys that the real
   Liberty lacks: the reader must not take either for the pin A of inv_1. */
library ("abtrack_hd__tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    default_input_pin_cap : 0.0;
    cell ("abtrack_hd__inv_1") {
        area : 3.7536;
        cell_leakage_power : 0.00139528;
        leakage_power () {
            when : "!A";
            value : 0.000137813;
        }
        leakage_power () {
            when : "A";
            value : 0.00265275;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002118;
            rise_capacitance : 0.002118;
            fall_capacitance : 0.002117;
            max_transition : 1.5000;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1007;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                capacitance : 0.5;
            }
        }
    }
    cell ("abtrack_hd__tap_1") {
        area : 1.2512;
        cell_leakage_power : 0;
        pin ("A") {
            capacitance : 0.009999;
        }
    }
}
