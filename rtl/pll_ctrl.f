pll_ctrl_pkg.sv
pll_strap_load.sv
pll_regs.sv
pll_sequencer.sv
pll_band_search.sv
pll_monitor.sv
pll_sync_ref.sv
pll_sync_fb.sv
pll_dsm2.sv
pll_acc1.sv
pll_gain_loop.sv
pll_offset_loop.sv
pll_lock_detect.sv
pll_ctrl.sv
