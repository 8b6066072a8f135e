/* A made-up tt Liberty of inv_1 and xor3_1, with timing groups as the characteriser writes them.
   Its delays lie within 0.05 ps of the slowest states in the bench log beside it. */
library (isthmus__tt_025C_1v80) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell (isthmus__inv_1) {
        pin (A) {
            direction : input;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.08854, 0.08854", "0.08854, 0.08854");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.07675, 0.07675", "0.07675, 0.07675");
                }
            }
        }
    }
    cell (isthmus__xor3_1) {
        pin (A) {
            direction : input;
        }
        pin (B) {
            direction : input;
        }
        pin (C) {
            direction : input;
        }
        pin (X) {
            direction : output;
            function : "(A&!B&!C) | (!A&B&!C) | (!A&!B&C) | (A&B&C)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!B&!C | B&C";
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.25005, 0.25005", "0.25005, 0.25005");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.23005, 0.23005", "0.23005, 0.23005");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "!B&C | B&!C";
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.25805, 0.25805", "0.25805, 0.25805");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.26205, 0.26205", "0.26205, 0.26205");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!A&!C | A&C";
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.25305, 0.25305", "0.25305, 0.25305");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.23805, 0.23805", "0.23805, 0.23805");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "!A&C | A&!C";
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.25605, 0.25605", "0.25605, 0.25605");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.25905, 0.25905", "0.25905, 0.25905");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!A&!B | A&B";
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.25105, 0.25105", "0.25105, 0.25105");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.23705, 0.23705", "0.23705, 0.23705");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "!A&B | A&!B";
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.26005, 0.26005", "0.26005, 0.26005");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.26305, 0.26305", "0.26305, 0.26305");
                }
            }
        }
    }
}
