// ---------------------------------------------------------------------------
// krill_params.svh  Model parameters of the test case at ss_cold
// ---------------------------------------------------------------------------

localparam real VDD_V               = 1.62;
localparam real T_ACCESS_ONE_NS     = 3.57037;
localparam real T_WS_NS             = 2.25011;
localparam real T_WRITE_NS          = 0.780336;
localparam real I_CELL_ONE_UA       = 8.65612e-06;
