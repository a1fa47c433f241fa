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
      capacitance : 0.0405633;
      rise_capacitance : 0.040522;
      fall_capacitance : 0.0406046;
      max_transition : 0.12;
    }
    pin (INN) {
      /* CML input, complement leg: transition = 10-90 % time of V(INP) - V(INN) */
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0426352;
      rise_capacitance : 0.0426072;
      fall_capacitance : 0.0426632;
      max_transition : 0.12;
    }
    pin (Y) {
      /* CMOS output: follows INP when INP != INN (X when equal) */
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 0.05;
      max_capacitance : 0.0209393;
      timing () {
        related_pin : "INP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.120361, 0.124618, 0.133458, 0.150953, 0.190077, 0.278746", \
            "0.120982, 0.125239, 0.134083, 0.15158, 0.190703, 0.279366", \
            "0.123022, 0.127285, 0.13614, 0.153648, 0.192772, 0.28142", \
            "0.126677, 0.130959, 0.139842, 0.157379, 0.196513, 0.285139", \
            "0.132665, 0.136997, 0.145963, 0.163591, 0.202779, 0.291386" \
          );
        }
        cell_fall (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.110552, 0.113729, 0.119936, 0.130658, 0.15049, 0.190589", \
            "0.111131, 0.114311, 0.120523, 0.131248, 0.151085, 0.191188", \
            "0.113096, 0.116294, 0.122522, 0.133267, 0.153125, 0.193245", \
            "0.116831, 0.120051, 0.126319, 0.137121, 0.157033, 0.197187", \
            "0.123196, 0.126478, 0.132866, 0.143833, 0.163899, 0.204137" \
          );
        }
        rise_transition (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0179042, 0.021243, 0.0290174, 0.0479292, 0.0988345, 0.221401", \
            "0.0179183, 0.0212573, 0.0290298, 0.0479359, 0.0988368, 0.221396", \
            "0.0179595, 0.0213087, 0.0290719, 0.0479798, 0.0988522, 0.221383", \
            "0.018089, 0.0214387, 0.0292035, 0.0480905, 0.098908, 0.221373", \
            "0.0184505, 0.0218094, 0.0295816, 0.0484133, 0.0990884, 0.22139" \
          );
        }
        fall_transition (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0138639, 0.0157002, 0.0194781, 0.0272891, 0.0471158, 0.0975133", \
            "0.0138812, 0.0157184, 0.0194957, 0.0273068, 0.0471278, 0.0975193", \
            "0.0139633, 0.0157893, 0.0195694, 0.0273804, 0.0471748, 0.0975429", \
            "0.0141354, 0.0159785, 0.0197599, 0.0275552, 0.0472888, 0.0975999", \
            "0.0146492, 0.0165107, 0.0203049, 0.0280395, 0.0476006, 0.0977466" \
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
            "0.120361, 0.124618, 0.133458, 0.150953, 0.190077, 0.278746", \
            "0.120982, 0.125239, 0.134083, 0.15158, 0.190703, 0.279366", \
            "0.123022, 0.127285, 0.13614, 0.153648, 0.192772, 0.28142", \
            "0.126677, 0.130959, 0.139842, 0.157379, 0.196513, 0.285139", \
            "0.132665, 0.136997, 0.145963, 0.163591, 0.202779, 0.291386" \
          );
        }
        cell_fall (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.110552, 0.113729, 0.119936, 0.130658, 0.15049, 0.190589", \
            "0.111131, 0.114311, 0.120523, 0.131248, 0.151085, 0.191188", \
            "0.113096, 0.116294, 0.122522, 0.133267, 0.153125, 0.193245", \
            "0.116831, 0.120051, 0.126319, 0.137121, 0.157033, 0.197187", \
            "0.123196, 0.126478, 0.132866, 0.143833, 0.163899, 0.204137" \
          );
        }
        rise_transition (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0179042, 0.021243, 0.0290174, 0.0479292, 0.0988345, 0.221401", \
            "0.0179183, 0.0212573, 0.0290298, 0.0479359, 0.0988368, 0.221396", \
            "0.0179595, 0.0213087, 0.0290719, 0.0479798, 0.0988522, 0.221383", \
            "0.018089, 0.0214387, 0.0292035, 0.0480905, 0.098908, 0.221373", \
            "0.0184505, 0.0218094, 0.0295816, 0.0484133, 0.0990884, 0.22139" \
          );
        }
        fall_transition (delay_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.0138639, 0.0157002, 0.0194781, 0.0272891, 0.0471158, 0.0975133", \
            "0.0138812, 0.0157184, 0.0194957, 0.0273068, 0.0471278, 0.0975193", \
            "0.0139633, 0.0157893, 0.0195694, 0.0273804, 0.0471748, 0.0975429", \
            "0.0141354, 0.0159785, 0.0197599, 0.0275552, 0.0472888, 0.0975999", \
            "0.0146492, 0.0165107, 0.0203049, 0.0280395, 0.0476006, 0.0977466" \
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
            "0.070912, 0.0708977, 0.0709297, 0.0710997, 0.0714973, 0.0719633", \
            "0.0711456, 0.071131, 0.0711627, 0.0713313, 0.0717267, 0.0721961", \
            "0.0719941, 0.0719783, 0.0720085, 0.0721726, 0.0725592, 0.0730288", \
            "0.0736562, 0.0736381, 0.0736611, 0.0738127, 0.0741799, 0.0746427", \
            "0.0767007, 0.0766722, 0.0766764, 0.0767963, 0.0771217, 0.0775685" \
          );
        }
        fall_power (power_5x6) {
          index_1 ("0.01, 0.025, 0.05, 0.08, 0.12");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.12");
          values ( \
            "0.033505, 0.0334872, 0.0335401, 0.0337435, 0.0340625, 0.0343358", \
            "0.033794, 0.0337754, 0.0338308, 0.0340302, 0.0343469, 0.0346211", \
            "0.0348909, 0.0348721, 0.0349204, 0.0351094, 0.0354172, 0.0356968", \
            "0.0370947, 0.0370688, 0.0371008, 0.0372682, 0.0375596, 0.037843", \
            "0.0410991, 0.0410491, 0.041046, 0.0411658, 0.0414241, 0.0417112" \
          );
        }
      }
    }
  }
}
