// ---------------------------------------------------------------------------
// krill_params.svh  Model parameters of the test case at tt
// ---------------------------------------------------------------------------

localparam real VDD_V               = 1.8;
localparam real T_ACCESS_ONE_NS     = 2.18163;
localparam real T_WS_NS             = 1.34091;
localparam real T_WRITE_NS          = 0.310075;
localparam real I_CELL_ONE_UA       = 1.12695e-05;
