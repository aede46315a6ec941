# Speed of the hand-over model

The array's page read needs 25 pixels in one transient, so we timed a 5 x 5 checkerboard page and its inverse on
25 extracted pixels and on 25 instances of `dap_pixel_model`. Until the array exists, a flat bench stands in for
it: one dap_vref and one dap_bias, lit pixels at 20 nA and dark ones at 5 nA, each PD with its C_det, 100 us a
page with a 1 us change and a time step of at most 0.1 us, all at tt. The outputs are read at 90% of each page.

`python3 scripts/model_speed.py` runs both decks one after the other, each with one ngspice thread, and prints
their run times. Two runs on the eight-core build machine, with the model of this commit and nothing else running:

| Run | Extracted pixels (s) | Models (s) | Ratio | Outputs wrong |
|---|---|---|---|---|
| first | 117.5 | 0.4 | 304 | 0 of 50 each |
| second | 87.5 | 0.3 | 306 | 0 of 50 each |

The model is about 300 times faster in this bench. The run times move with the machine's load, so the ratio is a
benchmark and gates nothing.
