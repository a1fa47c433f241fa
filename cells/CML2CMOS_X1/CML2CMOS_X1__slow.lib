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
      capacitance : 0.0314724;
      rise_capacitance : 0.0314176;
      fall_capacitance : 0.0315272;
      max_transition : 0.12;
    }
    pin (INN) {
      /* CML input, complement leg: transition = 10-90 % time of V(INP) - V(INN) */
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0338795;
      rise_capacitance : 0.0338576;
      fall_capacitance : 0.0339014;
      max_transition : 0.12;
    }
    pin (Y) {
      /* CMOS output: follows INP when INP != INN (X when equal) */
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 0.0625;
      max_capacitance : 0.00768005;
      timing () {
        related_pin : "INP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.184709, 0.194005, 0.214039, 0.25628, 0.356396, 0.586216", \
            "0.184942, 0.194238, 0.214274, 0.256513, 0.356622, 0.586434", \
            "0.18632, 0.195621, 0.215662, 0.2579, 0.35799, 0.587788", \
            "0.189023, 0.198336, 0.218392, 0.260634, 0.360695, 0.590475", \
            "0.193728, 0.203074, 0.223172, 0.265438, 0.36547, 0.595232" \
          );
        }
        cell_fall (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.182268, 0.189209, 0.202722, 0.226829, 0.275049, 0.378815", \
            "0.182484, 0.189427, 0.20294, 0.227049, 0.27527, 0.379037", \
            "0.183843, 0.190791, 0.204309, 0.228429, 0.276662, 0.38044", \
            "0.186669, 0.19363, 0.20717, 0.231316, 0.279579, 0.383381", \
            "0.192009, 0.199005, 0.212601, 0.236816, 0.285149, 0.389001" \
          );
        }
        rise_transition (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0352503, 0.0432706, 0.0634279, 0.114273, 0.248718, 0.563917", \
            "0.0352574, 0.0432793, 0.0634329, 0.114274, 0.24871, 0.563905", \
            "0.0352992, 0.0433171, 0.0634659, 0.114293, 0.248701, 0.563882", \
            "0.0354012, 0.0434148, 0.0635544, 0.114352, 0.248701, 0.563851", \
            "0.0356665, 0.043673, 0.0637871, 0.114514, 0.24873, 0.563811" \
          );
        }
        fall_transition (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.027949, 0.0319626, 0.0407879, 0.0608186, 0.113719, 0.246477", \
            "0.0279539, 0.0319752, 0.0407979, 0.0608268, 0.113722, 0.246477", \
            "0.0280084, 0.0320276, 0.0408495, 0.0608659, 0.113742, 0.246487", \
            "0.0281274, 0.0321484, 0.040967, 0.0609612, 0.113796, 0.246515", \
            "0.0284197, 0.0324401, 0.0412408, 0.0611781, 0.11392, 0.246579" \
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
            "0.184709, 0.194005, 0.214039, 0.25628, 0.356396, 0.586216", \
            "0.184942, 0.194238, 0.214274, 0.256513, 0.356622, 0.586434", \
            "0.18632, 0.195621, 0.215662, 0.2579, 0.35799, 0.587788", \
            "0.189023, 0.198336, 0.218392, 0.260634, 0.360695, 0.590475", \
            "0.193728, 0.203074, 0.223172, 0.265438, 0.36547, 0.595232" \
          );
        }
        cell_fall (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.182268, 0.189209, 0.202722, 0.226829, 0.275049, 0.378815", \
            "0.182484, 0.189427, 0.20294, 0.227049, 0.27527, 0.379037", \
            "0.183843, 0.190791, 0.204309, 0.228429, 0.276662, 0.38044", \
            "0.186669, 0.19363, 0.20717, 0.231316, 0.279579, 0.383381", \
            "0.192009, 0.199005, 0.212601, 0.236816, 0.285149, 0.389001" \
          );
        }
        rise_transition (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0352503, 0.0432706, 0.0634279, 0.114273, 0.248718, 0.563917", \
            "0.0352574, 0.0432793, 0.0634329, 0.114274, 0.24871, 0.563905", \
            "0.0352992, 0.0433171, 0.0634659, 0.114293, 0.248701, 0.563882", \
            "0.0354012, 0.0434148, 0.0635544, 0.114352, 0.248701, 0.563851", \
            "0.0356665, 0.043673, 0.0637871, 0.114514, 0.24873, 0.563811" \
          );
        }
        fall_transition (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.027949, 0.0319626, 0.0407879, 0.0608186, 0.113719, 0.246477", \
            "0.0279539, 0.0319752, 0.0407979, 0.0608268, 0.113722, 0.246477", \
            "0.0280084, 0.0320276, 0.0408495, 0.0608659, 0.113742, 0.246487", \
            "0.0281274, 0.0321484, 0.040967, 0.0609612, 0.113796, 0.246515", \
            "0.0284197, 0.0324401, 0.0412408, 0.0611781, 0.11392, 0.246579" \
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
            "0.033608, 0.0336708, 0.0338032, 0.0340284, 0.0342859, 0.015899", \
            "0.0335743, 0.033637, 0.0337693, 0.033994, 0.0342555, 0.0165644", \
            "0.0336954, 0.0337576, 0.033889, 0.0341116, 0.0343764, 0.0177291", \
            "0.0340492, 0.0341105, 0.0342395, 0.0344573, 0.034722, 0.0191912", \
            "0.0347758, 0.0348345, 0.0349579, 0.0351657, 0.0354267, 0.021218" \
          );
        }
        fall_power (power_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0142972, 0.0143679, 0.0145155, 0.0147335, 0.0149504, 0.015084", \
            "0.0143738, 0.0144445, 0.0145915, 0.0148088, 0.0150258, 0.01516", \
            "0.0145854, 0.0146546, 0.0147996, 0.0150143, 0.0152314, 0.015368", \
            "0.0150689, 0.0151367, 0.0152772, 0.0154869, 0.0157045, 0.0158457", \
            "0.0160672, 0.0161297, 0.0162617, 0.0164623, 0.0166809, 0.0168306" \
          );
        }
      }
    }
  }
}
