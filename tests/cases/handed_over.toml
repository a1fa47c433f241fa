# The cases handed over in ../shared/cases/ (each with its issue) and the tests that run them. .ci/run
# reads this file and the junit report: a case folder with no entry here, or an entry whose tests did
# not all run and pass, fails CI. Each test passes only when the damaged input it applies is caught.

[c-rx-stale]
issue = 25
expect = "the patch applied to a copy of the tree: stale receiver and link figures and rows fail the comparison with a fresh run"
tests = ["tests/test_rx_characterise.py::test_the_stale_case_applied_to_a_copy_fails"]

[c-lvs-ports]
issue = 26
expect = "every schematic of the folder against the cell's GDS: the project's LVS gate reads a mismatch"
tests = ["tests/test_lvs_ports.py::test_every_case_file_mismatches",
         "tests/test_lvs_ports.py::test_case_folder_is_copied_into_the_fixtures"]

[c-abut-stagger]
issue = 28
expect = "the four staggered placements of both cells as built: zero markers of the kit's DRC; the same stagger on copies with the old TopMetal1 strap and substrate-tie pSD: TM1.a and pSD.a"
tests = ["tests/test_abut_stagger.py::test_fixture_is_the_shared_case_and_reads",
         "tests/test_abut_stagger.py::test_the_case_placements_are_in_the_run",
         "tests/test_abut_stagger.py::test_every_stack_on_the_site_grid_is_clean",
         "tests/test_abut_stagger.py::test_the_build_checks_the_case_placements",
         "tests/test_abut_stagger.py::test_the_old_edge_features_fail_staggered"]

[c-a-transition-minmax]
issue = 31
expect = "the patch applied to a copy of the package: the drive_figures unit test on unequal rise and fall fails, and the copy's figures of this run's drive waves (and the case's report) fail the lone-edge bench at every corner"
tests = ["tests/test_minmax_sites.py::test_the_a_transition_case_applied_to_a_copy_fails",
         "tests/test_a_drive_independent.py::test_the_handed_over_case_report_is_caught",
         "tests/test_a_drive_independent.py::test_the_handed_over_case_patch_is_caught_on_this_runs_waves"]

[c-link-supply]
issue = 32
expect = "the first patch applied to a copy of the package: its link decks fail the read-back at slow and fast on the receiver's supply; the second applied to a copy of the tree: its report fails the independent link bench at fast and the fresh run"
tests = ["tests/test_deck_readback.py::test_the_link_supply_case_applied_to_a_copy_fails",
         "tests/test_rx_characterise.py::test_the_link_supply_case_report_fails_against_the_independent_bench"]
