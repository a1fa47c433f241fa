/* CML2CMOS_X1, corner slow: Exit-Swing, written by exitswing/liberty.py from ngspice runs
   ngspice 45, the kit's cornerMOSlv mos_ss and cornerRES res_wcs, VDD 1.08 V, 125 C, on the
   per_finger form of the klayout-pex netlist (exitswing/sim/lib_char.py).
   Delays at 50 %, transitions 20-80 % of VDD, as the kit's sg13g2_stdcell Liberty.
   INP/INN: ideal linear ramps, each leg between VDD and VDD - 150 mV (300 mVppd);
   their index_1 is the 10-90 % time of V(INP) - V(INN), the delay is from its zero crossing.
   Y's max_transition is 0.5 UI at 8 Gb/s; max_capacitance is the load where Y's slower edge
   reaches it at the largest indexed input transition.
   leakage_power: the cell's whole static power with its bias on (the pre-amplifiers' tails).
   Internal power: VDD's energy from the ramp's start to 1 ns after its end, less the static power;
   on a rising CMOS output also less C x VDD^2 (a timer adds the switching power).
*/
library (CML2CMOS_X1__slow) {
  comment : "Exit-Swing CMOS/CML cells for IHP SG13G2, characterised by ngspice on the extracted netlist";
  delay_model : table_lookup;
  technology (cmos);
  define ("add_pg_pin_to_lib", "library", "boolean");
  add_pg_pin_to_lib : true;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (CML2CMOS_X1__slow) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : CML2CMOS_X1__slow;
  /* process: the kit's ngspice model sections mos_ss res_wcs (cornerMOSlv.lib, cornerRES.lib) */
  lu_table_template (delay_5x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
    index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
  }
  power_lut_template (power_5x6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
    index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
  }
  cell (CML2CMOS_X1) {
    area : 674.96;
    dont_use : true;
    dont_touch : true;
    cell_leakage_power : 1.27032e+06;
    leakage_power () {
      value : 1.39068e+06;
      when : "!INP&INN";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1.14997e+06;
      when : "INP&!INN";
      related_pg_pin : "VDD";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (INP) {
      /* CML input, true leg: transition = 10-90 % time of V(INP) - V(INN) */
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.031458;
      rise_capacitance : 0.0314031;
      fall_capacitance : 0.0315128;
      max_transition : 0.12;
    }
    pin (INN) {
      /* CML input, complement leg: transition = 10-90 % time of V(INP) - V(INN) */
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0337343;
      rise_capacitance : 0.0337124;
      fall_capacitance : 0.0337562;
      max_transition : 0.12;
    }
    pin (Y) {
      /* CMOS output: follows INP when INP != INN (X when equal) */
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 0.0625;
      max_capacitance : 0.00768354;
      timing () {
        related_pin : "INP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.184627, 0.193924, 0.213958, 0.256195, 0.356306, 0.586124", \
            "0.184861, 0.194159, 0.214194, 0.256429, 0.356534, 0.586344", \
            "0.186242, 0.195544, 0.215584, 0.257818, 0.357904, 0.587699", \
            "0.188947, 0.198261, 0.218317, 0.260554, 0.360611, 0.590389", \
            "0.193655, 0.203001, 0.223099, 0.265361, 0.365389, 0.595148" \
          );
        }
        cell_fall (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.182159, 0.189103, 0.202619, 0.226732, 0.274953, 0.378719", \
            "0.182377, 0.189322, 0.202839, 0.226952, 0.275176, 0.378943", \
            "0.183739, 0.190688, 0.204212, 0.228335, 0.276571, 0.380348", \
            "0.186569, 0.193533, 0.207076, 0.231226, 0.279492, 0.383293", \
            "0.191914, 0.198913, 0.212514, 0.236733, 0.285067, 0.388919" \
          );
        }
        rise_transition (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0352404, 0.0432606, 0.0634127, 0.114254, 0.248701, 0.563903", \
            "0.0352471, 0.0432687, 0.0634172, 0.114255, 0.248693, 0.563892", \
            "0.0352906, 0.0433054, 0.0634515, 0.114274, 0.248684, 0.563868", \
            "0.0353925, 0.043403, 0.0635399, 0.114333, 0.248684, 0.563838", \
            "0.0356581, 0.0436617, 0.0637729, 0.114495, 0.248713, 0.563797" \
          );
        }
        fall_transition (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0279431, 0.0319633, 0.0407882, 0.0608199, 0.113716, 0.246472", \
            "0.0279529, 0.0319756, 0.0407999, 0.0608276, 0.113718, 0.246472", \
            "0.0280071, 0.0320279, 0.0408502, 0.0608659, 0.113739, 0.246481", \
            "0.0281265, 0.0321477, 0.0409683, 0.0609616, 0.113793, 0.24651", \
            "0.0284178, 0.0324387, 0.0412418, 0.0611798, 0.113917, 0.246574" \
          );
        }
      }
      timing () {
        related_pin : "INN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.184627, 0.193924, 0.213958, 0.256195, 0.356306, 0.586124", \
            "0.184861, 0.194159, 0.214194, 0.256429, 0.356534, 0.586344", \
            "0.186242, 0.195544, 0.215584, 0.257818, 0.357904, 0.587699", \
            "0.188947, 0.198261, 0.218317, 0.260554, 0.360611, 0.590389", \
            "0.193655, 0.203001, 0.223099, 0.265361, 0.365389, 0.595148" \
          );
        }
        cell_fall (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.182159, 0.189103, 0.202619, 0.226732, 0.274953, 0.378719", \
            "0.182377, 0.189322, 0.202839, 0.226952, 0.275176, 0.378943", \
            "0.183739, 0.190688, 0.204212, 0.228335, 0.276571, 0.380348", \
            "0.186569, 0.193533, 0.207076, 0.231226, 0.279492, 0.383293", \
            "0.191914, 0.198913, 0.212514, 0.236733, 0.285067, 0.388919" \
          );
        }
        rise_transition (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0352404, 0.0432606, 0.0634127, 0.114254, 0.248701, 0.563903", \
            "0.0352471, 0.0432687, 0.0634172, 0.114255, 0.248693, 0.563892", \
            "0.0352906, 0.0433054, 0.0634515, 0.114274, 0.248684, 0.563868", \
            "0.0353925, 0.043403, 0.0635399, 0.114333, 0.248684, 0.563838", \
            "0.0356581, 0.0436617, 0.0637729, 0.114495, 0.248713, 0.563797" \
          );
        }
        fall_transition (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0279431, 0.0319633, 0.0407882, 0.0608199, 0.113716, 0.246472", \
            "0.0279529, 0.0319756, 0.0407999, 0.0608276, 0.113718, 0.246472", \
            "0.0280071, 0.0320279, 0.0408502, 0.0608659, 0.113739, 0.246481", \
            "0.0281265, 0.0321477, 0.0409683, 0.0609616, 0.113793, 0.24651", \
            "0.0284178, 0.0324387, 0.0412418, 0.0611798, 0.113917, 0.246574" \
          );
        }
      }
      internal_power () {
        related_pin : "INP";
        related_pg_pin : "VDD";
        rise_power (power_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0335356, 0.0335983, 0.0337307, 0.033956, 0.0342135, 0.0158344", \
            "0.0335018, 0.0335645, 0.0336967, 0.0339214, 0.0341829, 0.0164993", \
            "0.0336232, 0.0336855, 0.0338168, 0.0340393, 0.0343042, 0.0176639", \
            "0.033977, 0.0340383, 0.0341673, 0.0343849, 0.0346497, 0.0191255", \
            "0.0347034, 0.034762, 0.0348853, 0.0350931, 0.0353541, 0.0211514" \
          );
        }
        fall_power (power_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0143691, 0.0144399, 0.0145875, 0.0148055, 0.0150224, 0.015156", \
            "0.0144464, 0.0145158, 0.0146628, 0.0148802, 0.0150971, 0.0152314", \
            "0.0146572, 0.0147262, 0.0148715, 0.0150862, 0.0153033, 0.0154399", \
            "0.0151419, 0.0152091, 0.0153496, 0.0155592, 0.0157768, 0.015918", \
            "0.0161403, 0.0162029, 0.0163349, 0.0165355, 0.0167539, 0.0169036" \
          );
        }
      }
    }
  }
}
