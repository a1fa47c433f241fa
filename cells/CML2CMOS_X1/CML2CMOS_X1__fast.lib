/* CML2CMOS_X1, corner fast: Exit-Swing, written by exitswing/liberty.py from ngspice runs
   ngspice 45, the kit's cornerMOSlv mos_ff and cornerRES res_bcs, VDD 1.32 V, -40 C, on the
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
library (CML2CMOS_X1__fast) {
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
  voltage_map (VDD, 1.32);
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (CML2CMOS_X1__fast) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : CML2CMOS_X1__fast;
  /* process: the kit's ngspice model sections mos_ff res_bcs (cornerMOSlv.lib, cornerRES.lib) */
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
    cell_leakage_power : 3.37217e+06;
    leakage_power () {
      value : 3.73597e+06;
      when : "!INP&INN";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 3.00837e+06;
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
      capacitance : 0.0405778;
      rise_capacitance : 0.0405365;
      fall_capacitance : 0.0406191;
      max_transition : 0.12;
    }
    pin (INN) {
      /* CML input, complement leg: transition = 10-90 % time of V(INP) - V(INN) */
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0427805;
      rise_capacitance : 0.0427525;
      fall_capacitance : 0.0428085;
      max_transition : 0.12;
    }
    pin (Y) {
      /* CMOS output: follows INP when INP != INN (X when equal) */
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 0.05;
      max_capacitance : 0.0209333;
      timing () {
        related_pin : "INP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.120438, 0.124693, 0.133534, 0.151031, 0.190161, 0.278833", \
            "0.121058, 0.125314, 0.134157, 0.151657, 0.190786, 0.279453", \
            "0.123095, 0.127358, 0.136213, 0.153722, 0.192852, 0.281504", \
            "0.126748, 0.131028, 0.139911, 0.15745, 0.19659, 0.28522", \
            "0.132732, 0.137063, 0.146029, 0.163659, 0.202853, 0.291463" \
          );
        }
        cell_fall (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.110645, 0.113822, 0.12003, 0.130749, 0.150581, 0.190683", \
            "0.111223, 0.114403, 0.120614, 0.131339, 0.151176, 0.191281", \
            "0.113185, 0.116385, 0.122611, 0.133354, 0.153214, 0.193335", \
            "0.116915, 0.120134, 0.126402, 0.137203, 0.157116, 0.197272", \
            "0.123275, 0.126555, 0.132942, 0.143909, 0.163974, 0.204214" \
          );
        }
        rise_transition (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.017912, 0.0212503, 0.0290253, 0.0479385, 0.0988473, 0.221412", \
            "0.0179247, 0.021265, 0.0290369, 0.0479454, 0.0988494, 0.221406", \
            "0.0179614, 0.0213126, 0.0290761, 0.0479909, 0.0988658, 0.221393", \
            "0.0180918, 0.0214432, 0.0292081, 0.0481015, 0.0989215, 0.221383", \
            "0.0184535, 0.0218134, 0.0295888, 0.0484234, 0.0991017, 0.221402" \
          );
        }
        fall_transition (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0138726, 0.0157061, 0.0194803, 0.0272932, 0.0471211, 0.0975188", \
            "0.0138898, 0.0157242, 0.0194992, 0.0273102, 0.0471328, 0.0975247", \
            "0.013959, 0.0157885, 0.0195735, 0.027384, 0.0471773, 0.097548", \
            "0.014139, 0.0159795, 0.0197634, 0.027558, 0.0472918, 0.0976047", \
            "0.0146456, 0.0165127, 0.0203079, 0.0280409, 0.0476033, 0.0977515" \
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
            "0.120438, 0.124693, 0.133534, 0.151031, 0.190161, 0.278833", \
            "0.121058, 0.125314, 0.134157, 0.151657, 0.190786, 0.279453", \
            "0.123095, 0.127358, 0.136213, 0.153722, 0.192852, 0.281504", \
            "0.126748, 0.131028, 0.139911, 0.15745, 0.19659, 0.28522", \
            "0.132732, 0.137063, 0.146029, 0.163659, 0.202853, 0.291463" \
          );
        }
        cell_fall (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.110645, 0.113822, 0.12003, 0.130749, 0.150581, 0.190683", \
            "0.111223, 0.114403, 0.120614, 0.131339, 0.151176, 0.191281", \
            "0.113185, 0.116385, 0.122611, 0.133354, 0.153214, 0.193335", \
            "0.116915, 0.120134, 0.126402, 0.137203, 0.157116, 0.197272", \
            "0.123275, 0.126555, 0.132942, 0.143909, 0.163974, 0.204214" \
          );
        }
        rise_transition (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.017912, 0.0212503, 0.0290253, 0.0479385, 0.0988473, 0.221412", \
            "0.0179247, 0.021265, 0.0290369, 0.0479454, 0.0988494, 0.221406", \
            "0.0179614, 0.0213126, 0.0290761, 0.0479909, 0.0988658, 0.221393", \
            "0.0180918, 0.0214432, 0.0292081, 0.0481015, 0.0989215, 0.221383", \
            "0.0184535, 0.0218134, 0.0295888, 0.0484234, 0.0991017, 0.221402" \
          );
        }
        fall_transition (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0138726, 0.0157061, 0.0194803, 0.0272932, 0.0471211, 0.0975188", \
            "0.0138898, 0.0157242, 0.0194992, 0.0273102, 0.0471328, 0.0975247", \
            "0.013959, 0.0157885, 0.0195735, 0.027384, 0.0471773, 0.097548", \
            "0.014139, 0.0159795, 0.0197634, 0.027558, 0.0472918, 0.0976047", \
            "0.0146456, 0.0165127, 0.0203079, 0.0280409, 0.0476033, 0.0977515" \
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
            "0.0710612, 0.071047, 0.0710791, 0.0712489, 0.0716465, 0.0721126", \
            "0.0712945, 0.0712796, 0.0713114, 0.0714806, 0.0718757, 0.0723451", \
            "0.072142, 0.0721263, 0.0721566, 0.0723208, 0.0727076, 0.0731772", \
            "0.0738038, 0.0737853, 0.0738085, 0.0739603, 0.0743276, 0.0747905", \
            "0.0768474, 0.076819, 0.0768233, 0.0769434, 0.0772691, 0.077716" \
          );
        }
        fall_power (power_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0333806, 0.0333627, 0.0334192, 0.0336179, 0.0339369, 0.0342112", \
            "0.0336721, 0.0336508, 0.0337057, 0.0339053, 0.0342212, 0.0344963", \
            "0.0347638, 0.0347472, 0.0347945, 0.0349834, 0.0352922, 0.0355708", \
            "0.0369667, 0.0369407, 0.0369727, 0.03714, 0.0374315, 0.0377158", \
            "0.0409667, 0.0409182, 0.040915, 0.0410349, 0.0412934, 0.0415804" \
          );
        }
      }
    }
  }
}
