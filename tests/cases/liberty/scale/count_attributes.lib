library (bh_count_attributes) {
    time_unit : "1ns";
    current_unit : "1mA";
    capacitive_load_unit (1, pf);
    define_cell_area (pad_drivers, pad_driver_sites);
    define_cell_area (bond_pads, pad_slots);
    lu_table_template (bh_delay_2) {
        variable_1 : input_net_transition;
        index_1 ("0.01, 0.5");
    }
    cell (bh_ram_64x8) {
        area : 5120.0;
        memory () {
            type : ram;
            address_width : 6;
            word_width : 8;
        }
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.0251;
            min_period : 1.57;
        }
    }
    cell (bh_padout_4ma) {
        area : 14400;
        pad_cell : true;
        pad_drivers : 1;
        bond_pads : 1;
        pin (PAD) {
            direction : output;
            is_pad : true;
            drive_current : 4;
            max_capacitance : 30.0;
            timing () {
                related_pin : "A";
                cell_rise (bh_delay_2) {
                    values ("1.0412, 1.2933");
                }
            }
        }
    }
}
