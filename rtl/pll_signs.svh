// Signs of the calibration loops, shared by the gain and offset loops of
// pll_ctrl and by the real-number model. Include this file inside a module
// body. It has no include guard, because a guard would leave the second
// module of a compilation unit without these names.
//
// | name                  | value | source                                                   |
// |-----------------------|-------|----------------------------------------------------------|
// | SIGN_EARLY_FB_LATE    | 1     | bench bbpd, decision sense: the flop samples ckref on     |
// |                       |       | ckfb, so early = 1 when ckref rose first (ckfb late)      |
// | SIGN_GAIN_LENGTHENS   | 1     | bench dcdl, full scale against gain code (fs_min_ps to    |
// |                       |       | fs_max_ps): a gain leg conducts while its bit is low      |
// | SIGN_RANGE_LENGTHENS  | 1     | bench dcdl, full scale against range code: a range leg    |
// |                       |       | adds fins to the starving mirror's diode                  |
// | SIGN_SKEW_RAISES_EARLY| 1     | bench bbpd, trim_sign: a higher code delays the decision  |
// |                       |       | flop's clock, and the flip point falls 56.2 ps from code  |
// |                       |       | 0 to 32 and 59.4 ps from 32 to 63 at tt (commit e864af5)  |
// | SKEW_MID              | 32    | the plan's mid-code of the 6-bit trim                     |
// | SKEW_STEP_S           | 1.835 | bench bbpd at tt, commit e864af5: 115.6 ps over 63 steps, |
// |                       | ps    | the logic's nominal only, as the model takes each         |
// |                       |       | corner's measured steps below and above mid-code          |

/* verilator lint_off UNUSEDPARAM */
localparam bit  SIGN_EARLY_FB_LATE     = 1'b1;
localparam bit  SIGN_GAIN_LENGTHENS    = 1'b1;
localparam bit  SIGN_RANGE_LENGTHENS   = 1'b1;
localparam bit  SIGN_SKEW_RAISES_EARLY = 1'b1;
localparam int  SKEW_MID               = 32;
localparam real SKEW_STEP_S            = 1.835e-12;
/* verilator lint_on UNUSEDPARAM */
