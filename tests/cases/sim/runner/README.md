Inputs for tests/test_sim_runner.py (the ngspice run verdict, exitswing.sim.runner.check_run).

- *.cir: small RC decks needing no kit model (good, floating node, absurd tmax, dc divider).
- rc_good_log.txt, rc_timestep_too_small_log.txt, floating_node_log.txt, vsource_loop_log.txt: ngspice 45's own
  output (stdout+stderr) for rc_good.cir, rc_tmax_absurd.cir, rc_floating_node.cir and a deck
  with two voltage sources in parallel; bench_dc_good_log.txt: a good CMOS2CML_X1 dc bench log.
- failure_lines.txt: one line per failure message found in the ngspice 45 binary (strings);
  each must fail a clean log. benign_lines.txt: notes and model warnings of good runs; each must pass.
- tran_*.txt / dc_*.txt: wrdata waves (wr_singlescale, wr_vecnames) at and one step short of the
  stop; dc_complete.txt is dc_divider.cir's real output.
