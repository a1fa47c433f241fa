/* CMOS2CML_X1, corner slow: Exit-Swing, written by exitswing/liberty.py from ngspice runs
   ngspice 45, the kit's cornerMOSlv mos_ss and cornerRES res_wcs, VDD 1.08 V, 125 C, on the
   per_finger form of the klayout-pex netlist (exitswing/sim/lib_char.py).
   Delays at 50 %, transitions 20-80 % of VDD, as the kit's sg13g2_stdcell Liberty.
   A: an ideal linear ramp, index_1 its 20-80 % time; A's max_transition is the largest 20-80 % time
   at which the RX eye meets its targets at this corner's eye rate over the drives of
   CMOS2CML_X1_drive.md (exitswing/sim/a_drive.py), the smallest index where none does.
   OUTP/OUTN into the reference link (100 fF, an
   ideal 50 ohm 1 ns line, 100 fF, 50 ohm to VDD on a supply of its own), VBN from a diode mirror of
   225 uA: the delay is to the zero crossing of V(OUTP) - V(OUTN), the transition its 20-80 %.
   leakage_power: the VDD pin's static power with the tail biased (the terminations' current is
   not drawn through VDD). Internal energy can be negative where an edge saves static current.
   Internal power: VDD's energy from the ramp's start to 1 ns after its end, less the static power;
   on a rising CMOS output also less C x VDD^2 (a timer adds the switching power).
*/
library (CMOS2CML_X1__slow) {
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
  operating_conditions (CMOS2CML_X1__slow) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : CMOS2CML_X1__slow;
  /* process: the kit's ngspice model sections mos_ss res_wcs (cornerMOSlv.lib, cornerRES.lib) */
  lu_table_template (delay_5) {
    variable_1 : input_net_transition;
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
  }
  power_lut_template (power_5) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
  }
  cell (CMOS2CML_X1) {
    area : 671.33;
    dont_use : true;
    dont_touch : true;
    cell_leakage_power : 3.14649e+06;
    leakage_power () {
      value : 3.14644e+06;
      when : "!A";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 3.14655e+06;
      when : "A";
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
    pin (A) {
      /* CMOS input, 20-80 % transition; max_transition: the largest at which the RX eye meets its targets (the cell's _drive.md) */
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0412691;
      rise_capacitance : 0.0412639;
      fall_capacitance : 0.0412742;
      max_transition : 0.01;
    }
    pin (VBN) {
      /* analog bias of the tail (a mirror's gate), untimed */
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (OUTP) {
      /* CML output into the reference link: timed to the zero crossing of V(OUTP) - V(OUTN), transition 20-80 % of that differential */
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          values ("0.185086, 0.188851, 0.19701, 0.214512, 0.250896");
        }
        cell_fall (delay_5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          values ("0.199539, 0.20374, 0.212153, 0.229127, 0.260614");
        }
        rise_transition (delay_5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          values ("0.0343095, 0.0342872, 0.0342763, 0.0342835, 0.0342722");
        }
        fall_transition (delay_5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          values ("0.123779, 0.12365, 0.123433, 0.123101, 0.120206");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (power_5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          values ("0.2665, 0.265114, 0.263344, 0.261417, 0.258805");
        }
        fall_power (power_5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          values ("-0.012556, -0.0128066, -0.0134639, -0.0150511, -0.00894213");
        }
      }
    }
    pin (OUTN) {
      /* CML output, complement of OUTP; timed as OUTP */
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          values ("0.199539, 0.20374, 0.212153, 0.229127, 0.260614");
        }
        cell_fall (delay_5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          values ("0.185086, 0.188851, 0.19701, 0.214512, 0.250896");
        }
        rise_transition (delay_5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          values ("0.123779, 0.12365, 0.123433, 0.123101, 0.120206");
        }
        fall_transition (delay_5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
          values ("0.0343095, 0.0342872, 0.0342763, 0.0342835, 0.0342722");
        }
      }
    }
  }
}
