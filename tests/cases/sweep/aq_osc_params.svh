// aq_osc_params.svh : test input for tests/test_sweep.py, not a model run
`define DC_I_V 1.0
`define DC_Q_V 1.0
`define AQ_OSC_PARAMS #(.DC_I_V(`DC_I_V), .DC_Q_V(`DC_Q_V))
