/* A library for bihold's push-out check tests that stops inside a group. */
library (bh_pushout_garbled) {
    time_unit : "1ns";
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    cell (bh_dff_tg_1) {
        pin (D) {
            direction : input;
