/* ---------------------------------------------------------------------------
 *  tables.lib    latch constraints as tables, a test case of latchslew.py
 * ---------------------------------------------------------------------------
 */
library(case_tt) {
  time_unit : "1ns";
  nom_voltage : 0.4;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  operating_conditions(tt) {
    voltage : 0.4;
  }
  lu_table_template(constraint_template) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1("1000, 4000, 16000");
    index_2("1000, 4000, 16000");
  }
  cell(stscl_latch) {
    pin(D) {
      direction : input;
      timing() {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint(constraint_template) {
          values("3000, 3100, 3200", "4000, 4100, 4200", "9000, 9100, 9200");
        }
        fall_constraint(constraint_template) {
          values("3500, 3600, 3700", "4500, 4600, 4700", "9500, 9600, 9700");
        }
      }
      timing() {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint(scalar) {
          values("-700");
        }
        fall_constraint(scalar) {
          values("-800");
        }
      }
    }
  }
}
