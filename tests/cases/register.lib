library ("small") {
    cell ("reg_rise") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                rise_constraint ("table") {
                    values("0.10, 0.12", "0.30, 0.08");
                }
                fall_constraint ("table") {
                    values("0.20, 0.25", "-0.1, 0.05");
                }
                timing_type : "setup_rising";
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("table") {
                    values("0.90, 0.95");
                }
                timing_type : "hold_rising";
            }
        }
    }
    cell ("reg_fall") {
        pin ("D") {
            timing () {
                rise_constraint ("table") {
                    values("0.40, 0.05");
                }
                timing_type : "setup_falling";
            }
        }
    }
}
