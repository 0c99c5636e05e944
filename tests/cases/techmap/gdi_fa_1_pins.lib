/* Pins of gdi_fa_1 alone, written for the adder map's tests: the cell's ports and functions as
   cells/library.yaml will give them, with no timing, so that yosys can read it as a black box. */
library (adder_map_pins) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  voltage_unit : "1V";
  current_unit : "1mA";
  cell ("gdi_fa_1") {
    area : 28.7712;
    pin ("A") { direction : input; capacitance : 0.002; }
    pin ("B") { direction : input; capacitance : 0.002; }
    pin ("CIN") { direction : input; capacitance : 0.002; }
    pin ("COUT") { direction : output; function : "(A&B)|(A&CIN)|(B&CIN)"; }
    pin ("SUM") { direction : output; function : "(A^B)^CIN"; }
  }
}
