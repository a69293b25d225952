# Test cases

Most files here are typed by hand. These are written by a generator and committed with it, because
the parsers that read them take no comment lines:

| Files | Generator |
|---|---|
| latency_slow_up.txt, latency_slow_down.txt, latency_double_slope.txt, latency_down_first.txt, latency_swapped_sign.txt | latency_cases.py |
| blocks/trips.txt, blocks/trips_missing_setting.txt, blocks/trips_no_crossing.txt, blocks/trips_moving_tap.txt, blocks/latency.txt, blocks/latency_swapped_sign.txt, blocks/latency_one_overdrive.txt, blocks/latency_no_small_step.txt, blocks/latency_no_step_down.txt, blocks/latency_garbled_row.txt | blocks/cases.py |
| model_ota/integrator2/int2.txt | integrator2_columns() in tests/test_model_ota.py, which checks the stored file against it |
