/* A made-up library for bihold's second-look tests (tests/test_secondlook.py). */
library (bh_second_look) {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    cell (bh_gate_1) {
        pin (A) {
            direction : input;
            capacitance : 0.0033;
        }
        pin (B) {
            direction : input;
            capacitance : 0.001;
        }
        pin (C) {
            direction : input;
        }
    }
}
