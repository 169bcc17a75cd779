/* A two-cell library in the Liberty form of lib/, with round figures */
library ("tiny") {
    time_unit : "1ns";
    capacitive_load_unit(1, pf);
    cell ("latch_1") {
        area : 3.68;
        pin ("P") {
            direction : "input";
            timing () {
                related_pin : "P";
                timing_type : "min_pulse_width";
                rise_constraint ("width_template_3") {
                    index_1("0.01000000, 0.5000000, 1.500000");
                    values("0.1500000, 0.5000000", \
                           "0.9000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            max_capacitance : 0.162058;
        }
    }
    cell ("bare_1") {
        pin ("P") {
            direction : "input";
            timing () {
                timing_type : "min_pulse_width";
                fall_constraint ("width_template_3") {
                    index_1("0.01000000, 0.5000000, 1.500000");
                    values("0.1500000, 0.5000000, 0.9000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
        }
    }
}
