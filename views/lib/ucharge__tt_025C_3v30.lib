/*
 * ucharge library, corner tt_025C_3v30: tt models, 3.3 V, 25 C.
 * Characterised by ucharge.views.characterize (ngspice) on
 * the Magic-extracted eel_buf (nom RC, R and C).
 * Units: ns, pF, V, mA, pW; internal_power values are energy per cycle in pJ (pF x V^2).
 * eel_buf is a register clocked by its power clock CK: rising_edge arcs CK -> Y/YB (output
 * becomes valid; CK 50 % to output 50 %; rise_transition 20-80 %), falling_edge arcs (return
 * to zero: the rail follows CK down in recover and PULSE finishes the fall in wait, so
 * fall_transition 80-20 % spans into the wait quarter). Tables are indexed by CK's 20-80 %
 * transition and the load on the measured rail; the other rail carries the same load.
 * The cell's own clock tracks (CK0 and PULSE0 over its width) are driven with CK and PULSE,
 * as a row's straps would be; the other six tracks are held at 0 V.
 * Capacitances: charge drawn from the pin over its rising ramp, divided by VDD (A and AB
 * over the input's evaluate ramp, PULSE over its rising edge, CK over its evaluate ramp
 * with both rails unloaded).
 * Energy: net integral of V*I of the CK (PULSE) source over whole cycles (charge returned
 * counts back), per cycle, CK ramp 10 ns, 0.01 pF per rail,
 * period 40 ns; given as rise_power on CK (PULSE), fall_power 0. It is the mean over
 * the four data pairs (this cycle, next cycle) 00, 01, 10, 11, i.e. the mean for random
 * data, with the next data evaluating on the input during the wait quarter as in a
 * pipeline: CK's energy depends on which rail rises, PULSE's (a small net of large charge
 * exchanges) on the pair. A cycle runs from CK's evaluate start to the end of its wait.
 * Setup and hold of a dual-rail return-to-zero input (A, AB) to the power clock CK,
 * each input characterised on its own (the other rail at 0 V; A drives Y, AB drives YB).
 * The input is a previous-phase output: one rail rises (data arrives), holds, and falls
 * (returns to zero), ramping over a full quarter (10 ns); CK ramps over
 * 10 ns, each rail carries 0.01 pF. An output is correct when the
 * winning rail crosses 50 % no later than 10 % past its delay with the input a
 * quarter early (a nominal bench, cycle 0) and reaches 90 % of VDD by the middle of the hold
 * quarter, while the losing rail stays below 10 % of VDD from the start of evaluate to the
 * middle of hold.
 * setup_rising (rise_constraint): the latest rising-rail 50 % arrival, before CK's rising
 * 50 %, that still gives a correct output (negative: the input may arrive after CK's 50 %).
 * hold_rising (fall_constraint): the earliest 50 % return to zero of that rail, after CK's
 * rising 50 %, that still gives a correct output (negative: it may fall before).
 * Each is one bisection of 12 steps over +-10 ns; the last passing point
 * is given.
 */
library (ucharge__tt_025C_3v30) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  voltage_map (VPWR, 3.3);
  voltage_map (VPB, 3.3);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_operating_conditions : tt_025C_3v30;
  operating_conditions (tt_025C_3v30) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  lu_table_template (ck_tran_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("4.8, 6");
    index_2 ("0.005, 0.01");
  }
  cell (eel_buf) {
    area : 17.5824;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    pin (CK) {
      direction : input;
      capacitance : 0.00983037;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock : true;
      internal_power () {
        rise_power (scalar) {
          values ("0.0386727");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00152296;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-1.5332");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("-1.53809");
        }
      }
    }
    pin (AB) {
      direction : input;
      capacitance : 0.00152795;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-1.40137");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("-1.49902");
        }
      }
    }
    pin (PULSE) {
      direction : input;
      capacitance : 0.00472678;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) {
          values ("0.000196352");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("0.799954, 1.09954", \
            "0.838382, 1.17999");
        }
        rise_transition (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("2.26914, 2.0965", \
            "2.92874, 2.72212");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_fall (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("0.151415, 0.27129", \
            "0.15216, 0.273233");
        }
        fall_transition (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("8.76226, 8.79209", \
            "9.36393, 9.39431");
        }
      }
    }
    pin (YB) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("0.7867, 1.09049", \
            "0.82261, 1.16906");
        }
        rise_transition (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("2.26644, 2.09221", \
            "2.92679, 2.71837");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_fall (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("0.14675, 0.264784", \
            "0.147461, 0.266635");
        }
        fall_transition (ck_tran_load) {
          index_1 ("4.8, 6");
          index_2 ("0.005, 0.01");
          values ("8.76328, 8.7885", \
            "9.36482, 9.39112");
        }
      }
    }
  }
  cell (tap) {
    area : 3.9072;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
  }
}
