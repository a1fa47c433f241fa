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
      capacitance : 0.0364972;
      rise_capacitance : 0.0364538;
      fall_capacitance : 0.0365407;
      max_transition : 0.12;
    }
    pin (INN) {
      /* CML input, complement leg: transition = 10-90 % time of V(INP) - V(INN) */
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0388055;
      rise_capacitance : 0.0387814;
      fall_capacitance : 0.0388295;
      max_transition : 0.12;
    }
    pin (Y) {
      /* CMOS output: follows INP when INP != INN (X when equal) */
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 0.05;
      max_capacitance : 0.00987368;
      timing () {
        related_pin : "INP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.152337, 0.158955, 0.172774, 0.200883, 0.265968, 0.414867", \
            "0.152829, 0.159447, 0.17327, 0.201381, 0.266462, 0.415357", \
            "0.154525, 0.161152, 0.174987, 0.203107, 0.268181, 0.417063", \
            "0.157644, 0.164291, 0.178153, 0.206293, 0.271356, 0.420212", \
            "0.162952, 0.169651, 0.183589, 0.211794, 0.27686, 0.425685" \
          );
        }
        cell_fall (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.145721, 0.150734, 0.160416, 0.177123, 0.208325, 0.271795", \
            "0.146217, 0.151233, 0.160916, 0.177628, 0.208836, 0.272309", \
            "0.147979, 0.153004, 0.162703, 0.179432, 0.210659, 0.274149", \
            "0.151418, 0.156464, 0.166196, 0.18297, 0.214243, 0.277767", \
            "0.157665, 0.16276, 0.172584, 0.189475, 0.220859, 0.284455" \
          );
        }
        rise_transition (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0266397, 0.0317979, 0.0444892, 0.0765412, 0.162875, 0.367803", \
            "0.0266606, 0.0318091, 0.0445021, 0.0765499, 0.162876, 0.367799", \
            "0.0267161, 0.0318624, 0.0445528, 0.0765867, 0.162886, 0.367789", \
            "0.026854, 0.0320057, 0.0446821, 0.0766811, 0.162919, 0.367776", \
            "0.0272224, 0.03237, 0.0450164, 0.0769339, 0.163016, 0.367767" \
          );
        }
        fall_transition (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0210168, 0.0238152, 0.0296053, 0.0417936, 0.0726599, 0.15076", \
            "0.0210354, 0.0238276, 0.0296253, 0.0418111, 0.0726697, 0.150765", \
            "0.0211026, 0.0238916, 0.0296949, 0.0418741, 0.0727103, 0.150787", \
            "0.0212534, 0.0240606, 0.0298548, 0.0420166, 0.0728046, 0.150838", \
            "0.0216427, 0.024462, 0.0302555, 0.0423601, 0.0730285, 0.150952" \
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
            "0.152337, 0.158955, 0.172774, 0.200883, 0.265968, 0.414867", \
            "0.152829, 0.159447, 0.17327, 0.201381, 0.266462, 0.415357", \
            "0.154525, 0.161152, 0.174987, 0.203107, 0.268181, 0.417063", \
            "0.157644, 0.164291, 0.178153, 0.206293, 0.271356, 0.420212", \
            "0.162952, 0.169651, 0.183589, 0.211794, 0.27686, 0.425685" \
          );
        }
        cell_fall (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.145721, 0.150734, 0.160416, 0.177123, 0.208325, 0.271795", \
            "0.146217, 0.151233, 0.160916, 0.177628, 0.208836, 0.272309", \
            "0.147979, 0.153004, 0.162703, 0.179432, 0.210659, 0.274149", \
            "0.151418, 0.156464, 0.166196, 0.18297, 0.214243, 0.277767", \
            "0.157665, 0.16276, 0.172584, 0.189475, 0.220859, 0.284455" \
          );
        }
        rise_transition (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0266397, 0.0317979, 0.0444892, 0.0765412, 0.162875, 0.367803", \
            "0.0266606, 0.0318091, 0.0445021, 0.0765499, 0.162876, 0.367799", \
            "0.0267161, 0.0318624, 0.0445528, 0.0765867, 0.162886, 0.367789", \
            "0.026854, 0.0320057, 0.0446821, 0.0766811, 0.162919, 0.367776", \
            "0.0272224, 0.03237, 0.0450164, 0.0769339, 0.163016, 0.367767" \
          );
        }
        fall_transition (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0210168, 0.0238152, 0.0296053, 0.0417936, 0.0726599, 0.15076", \
            "0.0210354, 0.0238276, 0.0296253, 0.0418111, 0.0726697, 0.150765", \
            "0.0211026, 0.0238916, 0.0296949, 0.0418741, 0.0727103, 0.150787", \
            "0.0212534, 0.0240606, 0.0298548, 0.0420166, 0.0728046, 0.150838", \
            "0.0216427, 0.024462, 0.0302555, 0.0423601, 0.0730285, 0.150952" \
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
            "0.0377754, 0.037813, 0.0379172, 0.0381381, 0.0385061, 0.0362442", \
            "0.0378637, 0.037901, 0.0380048, 0.038225, 0.0385915, 0.0364934", \
            "0.0382441, 0.038281, 0.0383835, 0.0386014, 0.0389624, 0.0371001", \
            "0.039015, 0.0390493, 0.0391475, 0.0393569, 0.0397058, 0.0380774", \
            "0.0404426, 0.0404722, 0.0405606, 0.0407532, 0.0410808, 0.0397105" \
          );
        }
        fall_power (power_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0218541, 0.0218936, 0.0220102, 0.0222375, 0.022515, 0.0227155", \
            "0.0219919, 0.0220312, 0.0221459, 0.0223721, 0.0226491, 0.0228502", \
            "0.0224853, 0.0225239, 0.0226343, 0.0228554, 0.02313, 0.0233344", \
            "0.0234838, 0.0235191, 0.0236232, 0.0238326, 0.0241029, 0.0243132", \
            "0.0253366, 0.0253634, 0.0254516, 0.0256419, 0.0259034, 0.0261234" \
          );
        }
      }
    }
  }
}
