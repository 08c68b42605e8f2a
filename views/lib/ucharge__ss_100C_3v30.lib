/*
 * ucharge library, corner ss_100C_3v30: ss models, 3.3 V, 100 C.
 * Characterised by ucharge.views.characterize (ngspice) on
 *   eel_buf: the Magic-extracted eel_buf (max RC, R and C)
 *   ecrl_buf: the Magic-extracted ecrl_buf (max RC, R and C)
 *   eel_in: the Magic-extracted eel_in (max RC, R and C)
 *   inv_3v3: the Magic-extracted inv_3v3 (max RC, R and C)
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
 * ecrl_buf's rails stop at 0.926 V (Y), 0.929 V (YB) at the end of recover (nominal point).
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
library (ucharge__ss_100C_3v30) {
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
  nom_temperature : 100;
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
  default_operating_conditions : ss_100C_3v30;
  operating_conditions (ss_100C_3v30) {
    process : 1;
    temperature : 100;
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
      capacitance : 0.0123029;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock : true;
      internal_power () {
        rise_power (scalar) {
          values ("0.0417556");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00171866;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-1.20605");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("-1.3623");
        }
      }
    }
    pin (AB) {
      direction : input;
      capacitance : 0.00173181;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-1.05957");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("-1.29883");
        }
      }
    }
    pin (PULSE) {
      direction : input;
      capacitance : 0.00602563;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) {
          values ("0.000267118");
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
          values ("0.903774, 1.22778, 1.7204", \
            "0.946061, 1.31431, 1.87306", \
            "0.973724, 1.39212, 2.02677");
        }
        rise_transition (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("2.29513, 2.12207, 1.98227", \
            "2.96635, 2.75272, 2.51478", \
            "3.8256, 3.56948, 3.24238");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_fall (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("0.206105, 0.351522, 0.654561", \
            "0.207639, 0.354506, 0.661004", \
            "0.209128, 0.357263, 0.667646");
        }
        fall_transition (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("8.77451, 8.78496, 8.8187", \
            "9.37557, 9.38775, 9.42017", \
            "10.1282, 10.1423, 10.1734");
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
          values ("0.887151, 1.21635, 1.7135", \
            "0.926211, 1.30044, 1.86447", \
            "0.950218, 1.37538, 2.01619");
        }
        rise_transition (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("2.29082, 2.11496, 1.97073", \
            "2.96308, 2.74684, 2.50456", \
            "3.82357, 3.56457, 3.23397");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_fall (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("0.199251, 0.342398, 0.642503", \
            "0.200731, 0.345243, 0.648835", \
            "0.202175, 0.347864, 0.655314");
        }
        fall_transition (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("8.77686, 8.78179, 8.81582", \
            "9.37798, 9.38489, 9.41783", \
            "10.1308, 10.1402, 10.1719");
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
      capacitance : 0.00961322;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock : true;
      internal_power () {
        rise_power (scalar) {
          values ("0.0459954");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00166464;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-1.13281");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("-1.44043");
        }
      }
    }
    pin (AB) {
      direction : input;
      capacitance : 0.00167359;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-1.15723");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("-1.51367");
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
          values ("1.03613, 1.43612, 1.91334", \
            "1.09065, 1.54397, 2.08437", \
            "1.13167, 1.64556, 2.25761");
        }
        rise_transition (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("1.99402, 1.73221, 1.68291", \
            "2.62336, 2.30337, 2.14834", \
            "3.43374, 3.05541, 2.80867");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_fall (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("0.195528, 0.342785, 0.648275", \
            "0.196762, 0.345513, 0.654403", \
            "0.197943, 0.348024, 0.660762");
        }
        fall_transition (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("3.78202, 3.77954, 3.67127", \
            "4.67535, 4.62381, 4.44781", \
            "5.73007, 5.62952, 5.38757");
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
          values ("1.0227, 1.42672, 1.91117", \
            "1.0757, 1.5337, 2.08206", \
            "1.11509, 1.63439, 2.2551");
        }
        rise_transition (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("2.00415, 1.73663, 1.67685", \
            "2.6349, 2.30892, 2.14196", \
            "3.44673, 3.06154, 2.8022");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_fall (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("0.193151, 0.340033, 0.644651", \
            "0.194338, 0.342753, 0.650788", \
            "0.195464, 0.345255, 0.657141");
        }
        fall_transition (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("3.78406, 3.77168, 3.66616", \
            "4.6788, 4.61604, 4.4434", \
            "5.73314, 5.62089, 5.38313");
        }
      }
    }
  }
  cell (eel_in) {
    area : 21.4896;
    cell_leakage_power : 72.8006;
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
      value : 3.23785;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!D";
      value : 142.363;
      related_pg_pin : VPWR;
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0126396;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock : true;
      internal_power () {
        rise_power (scalar) {
          values ("0.0437333");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00674164;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.498047");
        }
        fall_constraint (scalar) {
          values ("0.615234");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("9.92188");
        }
        fall_constraint (scalar) {
          values ("9.84375");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("-0.00945402");
        }
        fall_power (scalar) {
          values ("0.0431337");
        }
      }
    }
    pin (PULSE) {
      direction : input;
      capacitance : 0.00647294;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        rise_power (scalar) {
          values ("0.000771722");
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
          values ("0.894085, 1.22035, 1.71509", \
            "0.935004, 1.30582, 1.86699", \
            "0.961157, 1.38242, 2.01983");
        }
        rise_transition (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("2.29989, 2.12468, 1.98186", \
            "2.97216, 2.75637, 2.5155", \
            "3.8326, 3.57408, 3.24434");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_fall (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("0.32368, 0.486301, 0.809225", \
            "0.328282, 0.493189, 0.817251", \
            "0.332574, 0.499974, 0.826933");
        }
        fall_transition (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("8.87373, 8.88753, 8.8864", \
            "9.47258, 9.48672, 9.48526", \
            "10.2214, 10.2361, 10.2348");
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
          values ("0.883939, 1.21389, 1.71174", \
            "0.922577, 1.29763, 1.86246", \
            "0.946082, 1.3722, 2.0139");
        }
        rise_transition (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("2.29276, 2.11619, 1.97096", \
            "2.96538, 2.74843, 2.5052", \
            "3.82631, 3.5665, 3.23505");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        cell_fall (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("0.318783, 0.481489, 0.804238", \
            "0.323228, 0.488231, 0.81219", \
            "0.32737, 0.494862, 0.821761");
        }
        fall_transition (ck_tran_load) {
          index_1 ("4.8, 6, 7.5");
          index_2 ("0.005, 0.01, 0.02");
          values ("8.87177, 8.88616, 8.88584", \
            "9.47106, 9.4857, 9.48497", \
            "10.2204, 10.2355, 10.2349");
        }
      }
    }
  }
  cell (inv_3v3) {
    area : 7.8144;
    cell_leakage_power : 72.8105;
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
      value : 2.87725;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A";
      value : 142.744;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00423355;
      rise_capacitance : 0.00423223;
      fall_capacitance : 0.00423487;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        related_pg_pin : VPWR;
        rise_power (inv_tran) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.75, 1.2");
          values ("-0.00665856, -0.00711859, -0.00729232, -0.00582058, -0.000400204, 0.00897049");
        }
        fall_power (inv_tran) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.75, 1.2");
          values ("0.0401863, 0.0397727, 0.0397837, 0.0416365, 0.0475395, 0.0572818");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.0315904;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (inv_tran_load) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.75, 1.2");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ("0.0721682, 0.0949041, 0.139073, 0.210907, 0.352985, 0.635868, 0.91839", \
            "0.0882662, 0.110261, 0.153939, 0.225849, 0.368207, 0.651347, 0.933976", \
            "0.110091, 0.140109, 0.186872, 0.257967, 0.399941, 0.683036, 0.965702", \
            "0.140576, 0.178889, 0.241936, 0.325636, 0.466381, 0.748233, 1.03045", \
            "0.179932, 0.228845, 0.307895, 0.415022, 0.585184, 0.866247, 1.14684", \
            "0.218412, 0.277898, 0.373406, 0.500649, 0.705436, 1.02203, 1.30047");
        }
        rise_transition (inv_tran_load) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.75, 1.2");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ("0.0571449, 0.0886006, 0.151533, 0.256535, 0.466559, 0.886697, 1.30687", \
            "0.0650064, 0.0912697, 0.151462, 0.256506, 0.466569, 0.886718, 1.30687", \
            "0.0916588, 0.114029, 0.16377, 0.258669, 0.466558, 0.886715, 1.30687", \
            "0.124909, 0.157378, 0.211015, 0.291547, 0.475817, 0.886711, 1.30686", \
            "0.178506, 0.21618, 0.281399, 0.37392, 0.536582, 0.904848, 1.30769", \
            "0.240412, 0.2856, 0.359116, 0.464183, 0.640972, 0.976075, 1.34608");
        }
        cell_fall (inv_tran_load) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.75, 1.2");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ("0.0757505, 0.100162, 0.146882, 0.222737, 0.372556, 0.670727, 0.96849", \
            "0.0886211, 0.112306, 0.158876, 0.234944, 0.385146, 0.683648, 0.981551", \
            "0.10569, 0.136906, 0.186293, 0.261677, 0.411671, 0.710247, 1.00823", \
            "0.125731, 0.165471, 0.231262, 0.319354, 0.468041, 0.76537, 1.06293", \
            "0.14676, 0.197087, 0.279057, 0.390891, 0.570236, 0.866406, 1.16212", \
            "0.162302, 0.222869, 0.321115, 0.453183, 0.667401, 1.00206, 1.29451");
        }
        fall_transition (inv_tran_load) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.75, 1.2");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ("0.0535718, 0.0838561, 0.144443, 0.245587, 0.44793, 0.852688, 1.25747", \
            "0.0600444, 0.0858475, 0.144472, 0.245612, 0.447927, 0.852677, 1.25746", \
            "0.0850086, 0.107918, 0.155723, 0.247415, 0.447927, 0.852689, 1.25747", \
            "0.121998, 0.152717, 0.204544, 0.280684, 0.457168, 0.852668, 1.25746", \
            "0.179194, 0.216338, 0.278893, 0.367316, 0.5209, 0.871843, 1.25848", \
            "0.244273, 0.289768, 0.362139, 0.463361, 0.633209, 0.947204, 1.29955");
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
