/* Test input only (not a characterisation result): a minimal Liberty of the shape the merge and
   the datasheet read. CELLNAME is replaced by the test; the numbers are placeholders. */
library (CELLNAME__typ_1p20V_25C) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1nW" ;
  pulling_resistance_unit : "1kohm" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1 ;
  nom_voltage : 1.2 ;
  nom_temperature : 25 ;
  default_operating_conditions : typ ;
  date : "DATE" ;
  operating_conditions (typ) {
    process : 1 ;
    voltage : 1.2 ;
    temperature : 25 ;
  }
  lu_table_template (tmpl_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.1") ;
    index_2 ("0.001, 0.01") ;
  }
  lu_table_template (cons_2x2) {
    variable_1 : related_pin_transition ;
    variable_2 : constrained_pin_transition ;
    index_1 ("0.01, 0.1") ;
    index_2 ("0.01, 0.1") ;
  }
  cell (CELLNAME) {
    area : 39.9168 ;
    cell_leakage_power : 1.2345 ;
    ff (IQ, IQN) {
      next_state : "D" ;
      clocked_on : "CLK" ;
    }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.00111 ;
    }
    pin (D) {
      direction : input ;
      capacitance : 0.00222 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (cons_2x2) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.01, 0.1") ;
          values ("0.0311, 0.0322", "0.0333, 0.0344") ;
        }
      }
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
      timing () {
        related_pin : "CLK" ;
        timing_edge : rising_edge ;
        timing_type : rising_edge ;
        cell_rise (tmpl_2x2) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.1111, 0.1222", \
                  "0.1333, 0.1444") ;
        }
        rise_transition (tmpl_2x2) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.0211, 0.0222", "0.0233, 0.0244") ;
        }
        cell_fall (tmpl_2x2) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.1011, 0.1022", "0.1033, 0.1044") ;
        }
        fall_transition (tmpl_2x2) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.0111, 0.0122", "0.0133, 0.0144") ;
        }
      }
    }
  }
}
