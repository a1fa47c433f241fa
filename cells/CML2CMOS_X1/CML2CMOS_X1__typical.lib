/* CML2CMOS_X1, corner typical: Exit-Swing, written by exitswing/liberty.py from ngspice runs
   ngspice 45, the kit's cornerMOSlv mos_tt and cornerRES res_typ, VDD 1.2 V, 27 C, on the
   per_finger form of the klayout-pex netlist (exitswing/sim/lib_char.py).
   Delays at 50 %, transitions 20-80 % of VDD, as the kit's sg13g2_stdcell Liberty.
   INP/INN: ideal linear ramps, each leg between VDD and VDD - 75 mV (150 mVppd);
   their index_1 is the 10-90 % time of V(INP) - V(INN), the delay is from its zero crossing.
   Y's max_transition is 0.5 UI at 10 Gb/s; max_capacitance is the load where Y's slower edge
   reaches it at the largest indexed input transition.
   leakage_power: the cell's whole static power with its bias on (the pre-amplifiers' tails).
   Internal power: VDD's energy from the ramp's start to 1 ns after its end, less the static power;
   on a rising CMOS output also less C x VDD^2 (a timer adds the switching power).
*/
library (CML2CMOS_X1__typical) {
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
  voltage_map (VDD, 1.2);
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
  nom_temperature : 27;
  nom_voltage : 1.2;
  operating_conditions (CML2CMOS_X1__typical) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : CML2CMOS_X1__typical;
  /* process: the kit's ngspice model sections mos_tt res_typ (cornerMOSlv.lib, cornerRES.lib) */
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
    cell_leakage_power : 2.16234e+06;
    leakage_power () {
      value : 2.33946e+06;
      when : "!INP&INN";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1.98522e+06;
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
      capacitance : 0.0364828;
      rise_capacitance : 0.0364394;
      fall_capacitance : 0.0365262;
      max_transition : 0.12;
    }
    pin (INN) {
      /* CML input, complement leg: transition = 10-90 % time of V(INP) - V(INN) */
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0386602;
      rise_capacitance : 0.0386362;
      fall_capacitance : 0.0386843;
      max_transition : 0.12;
    }
    pin (Y) {
      /* CMOS output: follows INP when INP != INN (X when equal) */
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 0.05;
      max_capacitance : 0.00987735;
      timing () {
        related_pin : "INP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.152258, 0.158876, 0.172696, 0.200801, 0.265881, 0.414778", \
            "0.15275, 0.15937, 0.173192, 0.2013, 0.266376, 0.415268", \
            "0.154447, 0.161076, 0.174911, 0.203027, 0.268097, 0.416974", \
            "0.157571, 0.164217, 0.17808, 0.206218, 0.271275, 0.420128", \
            "0.162881, 0.169582, 0.183519, 0.211721, 0.276781, 0.425604" \
          );
        }
        cell_fall (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.145617, 0.150632, 0.160315, 0.177024, 0.208227, 0.271695", \
            "0.146113, 0.151129, 0.160817, 0.17753, 0.208738, 0.272211", \
            "0.147879, 0.152905, 0.162605, 0.179337, 0.210565, 0.274053", \
            "0.151321, 0.156368, 0.166103, 0.18288, 0.214154, 0.277676", \
            "0.157579, 0.162673, 0.172499, 0.189391, 0.220777, 0.284371" \
          );
        }
        rise_transition (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.026638, 0.0317912, 0.0444784, 0.0765264, 0.162861, 0.367792", \
            "0.0266531, 0.0318031, 0.0444917, 0.0765354, 0.162862, 0.367787", \
            "0.026716, 0.0318569, 0.044543, 0.0765724, 0.162871, 0.367777", \
            "0.026848, 0.0319965, 0.0446713, 0.076667, 0.162904, 0.367765", \
            "0.0272135, 0.0323632, 0.0450075, 0.0769193, 0.163001, 0.367756" \
          );
        }
        fall_transition (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0210069, 0.0238111, 0.0296015, 0.0417894, 0.0726567, 0.150754", \
            "0.0210286, 0.0238276, 0.0296202, 0.0418077, 0.0726664, 0.150759", \
            "0.0210967, 0.0238901, 0.0296918, 0.0418717, 0.0727069, 0.150782", \
            "0.0212446, 0.0240575, 0.0298499, 0.0420128, 0.0728018, 0.150832", \
            "0.0216344, 0.0244572, 0.0302534, 0.0423598, 0.0730245, 0.150946" \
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
            "0.152258, 0.158876, 0.172696, 0.200801, 0.265881, 0.414778", \
            "0.15275, 0.15937, 0.173192, 0.2013, 0.266376, 0.415268", \
            "0.154447, 0.161076, 0.174911, 0.203027, 0.268097, 0.416974", \
            "0.157571, 0.164217, 0.17808, 0.206218, 0.271275, 0.420128", \
            "0.162881, 0.169582, 0.183519, 0.211721, 0.276781, 0.425604" \
          );
        }
        cell_fall (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.145617, 0.150632, 0.160315, 0.177024, 0.208227, 0.271695", \
            "0.146113, 0.151129, 0.160817, 0.17753, 0.208738, 0.272211", \
            "0.147879, 0.152905, 0.162605, 0.179337, 0.210565, 0.274053", \
            "0.151321, 0.156368, 0.166103, 0.18288, 0.214154, 0.277676", \
            "0.157579, 0.162673, 0.172499, 0.189391, 0.220777, 0.284371" \
          );
        }
        rise_transition (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.026638, 0.0317912, 0.0444784, 0.0765264, 0.162861, 0.367792", \
            "0.0266531, 0.0318031, 0.0444917, 0.0765354, 0.162862, 0.367787", \
            "0.026716, 0.0318569, 0.044543, 0.0765724, 0.162871, 0.367777", \
            "0.026848, 0.0319965, 0.0446713, 0.076667, 0.162904, 0.367765", \
            "0.0272135, 0.0323632, 0.0450075, 0.0769193, 0.163001, 0.367756" \
          );
        }
        fall_transition (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0210069, 0.0238111, 0.0296015, 0.0417894, 0.0726567, 0.150754", \
            "0.0210286, 0.0238276, 0.0296202, 0.0418077, 0.0726664, 0.150759", \
            "0.0210967, 0.0238901, 0.0296918, 0.0418717, 0.0727069, 0.150782", \
            "0.0212446, 0.0240575, 0.0298499, 0.0420128, 0.0728018, 0.150832", \
            "0.0216344, 0.0244572, 0.0302534, 0.0423598, 0.0730245, 0.150946" \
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
            "0.0376883, 0.0377258, 0.0378298, 0.0380504, 0.0384187, 0.0361588", \
            "0.0377766, 0.0378138, 0.0379175, 0.0381376, 0.0385037, 0.0364078", \
            "0.038157, 0.0381937, 0.0382961, 0.0385136, 0.0388746, 0.0370133", \
            "0.0389284, 0.0389625, 0.0390606, 0.03927, 0.0396188, 0.0379918", \
            "0.0403559, 0.0403854, 0.0404738, 0.0406662, 0.0409938, 0.0396246" \
          );
        }
        fall_power (power_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0219315, 0.0219722, 0.0220884, 0.0223158, 0.0225933, 0.0227937", \
            "0.0220689, 0.0221089, 0.0222246, 0.0224505, 0.0227274, 0.0229286", \
            "0.0225631, 0.0226018, 0.0227131, 0.0229342, 0.0232088, 0.023413", \
            "0.0235634, 0.0235982, 0.0237023, 0.0239127, 0.0241826, 0.0243928", \
            "0.0254178, 0.0254446, 0.0255326, 0.0257226, 0.0259844, 0.0262044" \
          );
        }
      }
    }
  }
}
