/*
 * ucharge library, corner tt_025C_3v30: tt models, 3.3 V, 25 C.
 * Characterised by ucharge.views.characterize (ngspice) on
 *   eel_buf: the Magic-extracted eel_buf (nom RC, R and C)
 *   ecrl_buf: the Magic-extracted ecrl_buf (nom RC, R and C)
 *   eel_in: the Magic-extracted eel_in (nom RC, R and C)
 *   inv_3v3: the Magic-extracted inv_3v3 (nom RC, R and C)
 * Units: ns, pF, V, mA, pW; internal_power values are energy in pJ (pF x V^2).
 * Power-clocked cells (eel_buf, ecrl_buf, eel_in) are registers clocked by their power
 * clock CK: rising_edge arcs CK -> Y/YB (output becomes valid; CK 50 % to output 50 % of
 * VDD; rise_transition 20-80 % of VDD), falling_edge arcs (return to zero in recover;
 * cell_fall CK 50 % to output 50 % of VDD). fall_transition: eel_buf and eel_in 80-20 % of
 * VDD (the rail follows CK down in recover and PULSE finishes the fall in wait, so it spans
 * into the wait quarter); ecrl_buf is reduced-swing: its high rail follows CK down only to
 * about |Vtp| and floats there through wait (no PULSE), so its fall_transition runs from
 * 80 % to 20 % of the rail's own excursion, from VDD down to the rail's level at the end of
 * the recover quarter (that level plus 0.8 and 0.2 x (VDD - level)).
 * Tables are indexed by CK's 20-80 % transition and the load on the measured rail; the
 * other rail carries the same load. CK is a trapezoid of period 40 ns (four equal
 * quarters, ramps centred in the evaluate and recover quarters); PULSE sits in the wait
 * quarter (spec.yaml's guard, rise and fall fractions).
 * The cell's own clock tracks (CK0, and PULSE0 where the cell has PULSE, over its width)
 * are driven with CK and PULSE, as a row's straps would be; the other tracks are at 0 V.
 * Capacitances: charge drawn from the pin over its rising ramp, divided by VDD (A and AB
 * over the input's evaluate ramp, D over the wait quarter that holds its rising edge,
 * PULSE over its rising edge, CK over its evaluate ramp with both rails unloaded).
 * Energy: net integral of V*I of the CK (PULSE) source over whole cycles (charge returned
 * counts back), per cycle, CK ramp 10 ns, 0.01 pF per rail;
 * given as rise_power on CK (PULSE), fall_power 0. It is the mean over the eight data
 * triples (previous cycle, this cycle, next cycle), once each, i.e. the mean for random
 * data, with the next data arriving during the wait quarter as in a pipeline (ecrl_buf's
 * energy depends on the previous bit: a rail left near |Vtp| starts the next evaluate
 * there). A cycle runs from CK's evaluate start to the end of its wait.
 * eel_in's inverter (D -> AB of the core) is the cell's one path from VPWR: its energy is
 * internal_power of D, per D edge: the VPWR source's energy over a whole cycle whose wait
 * quarter holds one D edge (rise_power for D rising, fall_power for D falling; mean of two
 * edges each; a cycle without a D edge draws none). rise_power is negative: D's gate charge
 * into the n-well and the junction charge of the falling inverter output return through
 * VPWR, and are drawn again on the falling edge; rise_power + fall_power is the energy of
 * one D cycle. Its leakage: VDD x VPWR current with CK and PULSE at 0 V (the wait state)
 * and D tied to VDD (when D) or 0 V (when !D), at an operating point solved with gmin
 * 1e-18 S and abstol 1e-20 A (as inv_3v3's); cell_leakage_power is the mean of the two (the other cells draw nothing from
 * VPWR but their n-well's junction leakage, not given).
 * Setup and hold to CK's rising 50 %. Dual-rail return-to-zero inputs (eel_buf, ecrl_buf:
 * A wins Y, AB wins YB), each characterised on its own (the other rail at 0 V): the input
 * is a previous-phase output that rises, holds and returns to zero, ramping over a full
 * quarter (10 ns), its time the 50 % point. setup_rising rise_constraint: the latest
 * arrival (rise), before CK's 50 %, that still gives a correct output; hold_rising
 * fall_constraint: the earliest return to zero after CK's 50 % that still does (negative
 * values: after, before CK's 50 %). ecrl_buf has no reset before its first cycle: its
 * benches start with both rails at 0 V (.ic), so its setup and hold exclude discharging a
 * previous winner left near |Vtp| on the losing rail (with one there, the input must come
 * early enough to take that rail below 10 % of VDD by the start of evaluate).
 * eel_in's D is a static 3.3 V level that changes in CK's wait quarter, with a linear
 * 0.1 ns (0-100 %) edge, its time the 50 % point; nominally at the middle of the
 * wait quarter. setup_rising: the latest D edge before CK's 50 % that still gives a correct
 * output, rise_constraint for D rising (Y must win), fall_constraint for D falling (YB
 * must win). hold_rising: the earliest D edge after CK's 50 % (D leaving the value it had)
 * that still keeps a correct output, rise_constraint for D rising (leaving 0: YB must
 * win), fall_constraint for D falling (leaving 1: Y must win).
 * A correct output: the winning rail crosses 50 % no later than 10 % past its
 * delay with the input a quarter early (a nominal bench, cycle 0) and reaches 90 % of VDD
 * by the middle of the hold quarter, while the losing rail stays below 10 % of VDD from
 * the start of evaluate to the middle of hold. CK transition 6 ns,
 * 0.01 pF per rail. Each constraint is one bisection of 12 steps over
 * +-10 ns; the last passing point is given.
 * ecrl_buf's rails stop at 0.96 V (Y), 0.964 V (YB) at the end of recover (nominal point).
 * inv_3v3 (static CMOS inverter, Y = !A) by ucharge.views.char_static: VPWR and VPB on one
 * 3.3 V source, VGND and VNB at 0 V, the eight clock tracks of an extracted cell at 0 V;
 * A driven by ideal linear ramps, Y loaded by a capacitor (the load index; the cell's own
 * output capacitance is not in it). Delay: A 50 % to Y 50 %; transitions 20-80 %; tables
 * indexed by A's 20-80 % transition and the load; cell_rise is Y rising (A falling).
 * Each edge has a slot from 0.5 ns before its ramp to 0.5 ns before the next
 * ramp (10 ns apart), Y settled within 0.1 % of VDD at both ends.
 * Capacitance of A: the charge into A over the slot (Miller charge included) divided by
 * VDD, mean over every edge of every load: rise_capacitance (A rising), fall_capacitance
 * (A falling), capacitance their mean.
 * Internal power of A (pJ per A edge; 1-D tables indexed by A's transition, at a load of
 * 0.01 pF): the energy from VPWR over the slot less the leakage power of the states
 * before and after A's 50 % point; for A falling (Y rising) also less C_load x VDD^2, the
 * charge the load takes from VPWR. Over a rise and a fall, rise_power + fall_power plus
 * 2 x 1/2 C_load VDD^2 (the switching energy STA adds per toggle of Y) is what VPWR gives.
 * rise_power (A rising, Y falling) is negative for fast edges: the PMOS channel and
 * overlap charge flows back into VPWR as the PMOS turns off, and VPWR gives it again on
 * the next fall.
 * Leakage: VDD x VPWR current (pW, VPB's included) of an inverter whose A is tied to VGND
 * (when !A) or to VPWR (when A), at an operating point solved with gmin 1e-18 S and abstol
 * 1e-20 A (ngspice's default gmin of 1e-12 S alone passes 3.3 pA at 3.3 V, more than the
 * models' leakage); cell_leakage_power is the mean of the two states.
 * max_capacitance: the load at which Y's slower 20-80 % transition reaches sdc
 * max_transition (0.75 ns) with A at that transition (the interface block's limit).
 * tap and fill cells: area only (from the built cell's box).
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
  default_fanout_load : 1;
  default_operating_conditions : tt_025C_3v30;
  operating_conditions (tt_025C_3v30) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  lu_table_template (ck_tran_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("4.8, 6, 7.5");
    index_2 ("0.005, 0.01, 0.02");
  }
  lu_table_template (inv_tran_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2, 0.4, 0.75, 1.2");
    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
  }
  power_lut_template (inv_tran) {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.1, 0.2, 0.4, 0.75, 1.2");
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
      capacitance : 0.00979774;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock : true;
      internal_power () {
        rise_power (scalar) {
          values ("0.0379351");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00152289;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-1.52344");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("-1.61621");
        }
      }
    }
    pin (AB) {
      direction : input;
      capacitance : 0.00152794;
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
          values ("-1.57227");
        }
      }
    }
    pin (PULSE) {
      direction : input;
      capacitance : 0.00472679;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) {
          values ("0.000212272");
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
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("0.794505, 1.09366, 1.53939", \
            "0.832437, 1.17356, 1.68083", \
            "0.857314, 1.24615, 1.82429");
        }
        rise_transition (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("2.28076, 2.10822, 1.91948", \
            "2.94185, 2.73533, 2.47525", \
            "3.78586, 3.54071, 3.21677");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_fall (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("0.151411, 0.271288, 0.523656", \
            "0.152157, 0.273231, 0.528347", \
            "0.152848, 0.275001, 0.533164");
        }
        fall_transition (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("8.76227, 8.79209, 8.82955", \
            "9.36394, 9.39432, 9.43098", \
            "10.117, 10.1478, 10.1836");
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
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("0.781411, 1.08474, 1.53401", \
            "0.816813, 1.16277, 1.67416", \
            "0.838838, 1.23318, 1.81612");
        }
        rise_transition (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("2.27765, 2.10358, 1.91201", \
            "2.93944, 2.7312, 2.46897", \
            "3.78429, 3.53712, 3.21135");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_fall (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("0.146746, 0.264782, 0.514683", \
            "0.147458, 0.266633, 0.519293", \
            "0.148121, 0.268314, 0.523992");
        }
        fall_transition (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("8.7633, 8.78851, 8.82734", \
            "9.36483, 9.39112, 9.42912", \
            "10.1178, 10.1453, 10.1823");
        }
      }
    }
  }
  cell (ecrl_buf) {
    area : 11.7216;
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
      capacitance : 0.00857136;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock : true;
      internal_power () {
        rise_power (scalar) {
          values ("0.0472762");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00153866;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-1.44043");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("-1.69922");
        }
      }
    }
    pin (AB) {
      direction : input;
      capacitance : 0.00151757;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-1.45996");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("-1.74316");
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
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("0.95086, 1.29558, 1.6924", \
            "1.00555, 1.39661, 1.84846", \
            "1.04916, 1.49251, 2.00786");
        }
        rise_transition (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("1.95754, 1.73386, 1.65772", \
            "2.57249, 2.30897, 2.16488", \
            "3.36244, 3.05588, 2.86046");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_fall (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("0.14457, 0.265667, 0.519657", \
            "0.145142, 0.267473, 0.524159", \
            "0.145649, 0.269117, 0.528809");
        }
        fall_transition (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("3.7964, 3.66273, 3.52878", \
            "4.69803, 4.49518, 4.29647", \
            "5.76811, 5.49452, 5.22985");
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
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("0.939099, 1.29332, 1.69145", \
            "0.992405, 1.39423, 1.84739", \
            "1.03445, 1.49007, 2.00661");
        }
        rise_transition (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("1.96569, 1.72917, 1.65121", \
            "2.58176, 2.30349, 2.15812", \
            "3.37286, 3.04926, 2.85329");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_fall (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("0.142848, 0.263483, 0.516727", \
            "0.143414, 0.265284, 0.521234", \
            "0.143913, 0.266924, 0.525879");
        }
        fall_transition (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("3.79555, 3.65367, 3.5242", \
            "4.69752, 4.48601, 4.29233", \
            "5.7661, 5.48443, 5.22557");
        }
      }
    }
  }
  cell (eel_in) {
    area : 21.4896;
    cell_leakage_power : 5.91481;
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
    leakage_power () {
      when : "D";
      value : 0.0268827;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!D";
      value : 11.8027;
      related_pg_pin : VPWR;
    }
    pin (CK) {
      direction : input;
      capacitance : 0.010107;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock : true;
      internal_power () {
        rise_power (scalar) {
          values ("0.0403185");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00592549;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.380859");
        }
        fall_constraint (scalar) {
          values ("0.463867");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("9.94141");
        }
        fall_constraint (scalar) {
          values ("9.88281");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("-0.00887055");
        }
        fall_power (scalar) {
          values ("0.0398639");
        }
      }
    }
    pin (PULSE) {
      direction : input;
      capacitance : 0.00521337;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) {
          values ("0.000669166");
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
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("0.788635, 1.08932, 1.53641", \
            "0.825659, 1.16855, 1.67739", \
            "0.84957, 1.24038, 1.82032");
        }
        rise_transition (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("2.283, 2.10937, 1.91911", \
            "2.94465, 2.7369, 2.47549", \
            "3.78927, 3.54271, 3.21751");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_fall (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("0.258544, 0.396219, 0.669762", \
            "0.261931, 0.401413, 0.675595", \
            "0.265086, 0.406546, 0.682896");
        }
        fall_transition (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("8.8548, 8.87335, 8.88224", \
            "9.45413, 9.47303, 9.48198", \
            "10.2034, 10.2228, 10.2322");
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
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("0.779284, 1.08317, 1.53292", \
            "0.814371, 1.16096, 1.67292", \
            "0.836049, 1.23111, 1.81469");
        }
        rise_transition (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("2.27872, 2.10425, 1.91217", \
            "2.94074, 2.73204, 2.46935", \
            "3.78584, 3.53815, 3.21192");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_fall (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("0.254772, 0.392528, 0.665951", \
            "0.258046, 0.397609, 0.671729", \
            "0.26109, 0.40263, 0.678942");
        }
        fall_transition (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("8.85302, 8.87211, 8.88172", \
            "9.45265, 9.47203, 9.48164", \
            "10.2023, 10.2221, 10.2321");
        }
      }
    }
  }
  cell (inv_3v3) {
    area : 7.8144;
    cell_leakage_power : 5.91446;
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
    leakage_power () {
      when : "A";
      value : 0.0264705;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A";
      value : 11.8025;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00384321;
      rise_capacitance : 0.00384214;
      fall_capacitance : 0.00384428;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        related_pg_pin : VPWR;
        rise_power (inv_tran) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.75, 1.2");
          values ("-0.00649536, -0.0068995, -0.00670885, -0.00412829, 0.00358332, 0.016119");
        }
        fall_power (inv_tran) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.75, 1.2");
          values ("0.0363415, 0.0359493, 0.0363765, 0.0395439, 0.0480604, 0.0612568");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.0409762;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (inv_tran_load) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.75, 1.2");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ("0.0578865, 0.0762236, 0.112189, 0.170835, 0.286672, 0.517111, 0.747171", \
            "0.0730605, 0.0927494, 0.127945, 0.186373, 0.302335, 0.53297, 0.763133", \
            "0.0932409, 0.119875, 0.162347, 0.220086, 0.335259, 0.565612, 0.795731", \
            "0.125247, 0.158705, 0.21344, 0.287178, 0.404653, 0.633193, 0.862593", \
            "0.169165, 0.212351, 0.280856, 0.373001, 0.521747, 0.756084, 0.983406", \
            "0.21572, 0.268375, 0.351519, 0.460942, 0.636916, 0.914231, 1.14331");
        }
        rise_transition (inv_tran_load) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.75, 1.2");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ("0.0424826, 0.0662354, 0.11666, 0.200436, 0.368172, 0.703684, 1.03925", \
            "0.0538185, 0.0728259, 0.117507, 0.20042, 0.368147, 0.703705, 1.03924", \
            "0.0741422, 0.0971042, 0.134373, 0.206361, 0.368172, 0.703696, 1.03925", \
            "0.103178, 0.13107, 0.178912, 0.243808, 0.384891, 0.703713, 1.03924", \
            "0.149868, 0.182983, 0.238408, 0.318382, 0.451487, 0.734802, 1.04617", \
            "0.203, 0.243481, 0.307108, 0.396407, 0.549652, 0.814651, 1.09962");
        }
        cell_fall (inv_tran_load) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.75, 1.2");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ("0.0558447, 0.0742158, 0.109588, 0.166959, 0.280237, 0.505577, 0.730582", \
            "0.0658742, 0.0866237, 0.121515, 0.178897, 0.292362, 0.517922, 0.743023", \
            "0.0753727, 0.102677, 0.146697, 0.205037, 0.318006, 0.543401, 0.768486", \
            "0.0846677, 0.119468, 0.176064, 0.252603, 0.372686, 0.596453, 0.820915", \
            "0.0888599, 0.133338, 0.204592, 0.300094, 0.454637, 0.693966, 0.916339", \
            "0.0850278, 0.138532, 0.224178, 0.338014, 0.520343, 0.809523, 1.04392");
        }
        fall_transition (inv_tran_load) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.75, 1.2");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ("0.0369308, 0.0581416, 0.102759, 0.177361, 0.326579, 0.625052, 0.923586", \
            "0.0490912, 0.0653124, 0.104376, 0.177312, 0.3266, 0.625063, 0.923576", \
            "0.069081, 0.0897926, 0.123654, 0.185687, 0.326616, 0.625069, 0.923588", \
            "0.101865, 0.127551, 0.17117, 0.230333, 0.349997, 0.626328, 0.923586", \
            "0.151785, 0.184605, 0.236836, 0.310209, 0.430731, 0.67, 0.938434", \
            "0.208, 0.248973, 0.311914, 0.395509, 0.536547, 0.768013, 1.00882");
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
  cell (fill_1) {
    area : 1.9536;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
  }
  cell (fill_2) {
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
  cell (fill_4) {
    area : 7.8144;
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
