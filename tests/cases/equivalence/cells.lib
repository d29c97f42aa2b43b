/* ------------------------------------------------------------------
   cells.lib   pins, functions and arc groups of two cells
   ------------------------------------------------------------------ */
library (cases) {
    delay_model : "table_lookup";
    cell ("sky130_fd_sc_hd__a21oi_1") {
        leakage_power () {
            value : 0.001;
            when : "A1&A2&B1";
        }
        pin ("A1") {
            direction : "input";
        }
        pin ("A2") {
            direction : "input";
        }
        pin ("B1") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A1&!B1) | (!A2&!B1)";
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("sky130_fd_sc_hd__xnor2_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B) | (A&B)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
            }
        }
    }
}
