/* a hand-written Liberty fragment for tests/run.tcl: every leakage `when` names every input
   (CLK, D, SE) and the output Q; the test damages a copy and the check must catch it */
library ("leak_fixture") {
    leakage_power_unit : "1nW";
    cell ("fixture_cell") {
        leakage_power () {
            value : 0.0100;
            when : "!CLK&!D&!SE&!Q";
        }
        leakage_power () {
            value : 0.0200;
            when : "CLK&!D&SE&Q";
        }
        leakage_power () {
            value : 0.0300;
            when : "!CLK&D&!SE&Q";
        }
        cell_leakage_power : 0.0200;
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("SE") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
        }
    }
}
