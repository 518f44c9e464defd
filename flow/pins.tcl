# Pin sides

# Place the register bus and status on the west edge
set_io_pin_constraint -region left:* -pin_names {
  rst_n psel penable pwrite paddr* pwdata* prdata* pready locked lor cal_fail calibrated
}

# Place the clocks and the analog controls on the east edge
set_io_pin_constraint -region right:* -pin_names {
  clk ref_clk lock miss late band pol trim* qsel cp_en park rearm fb_hold inj_en smp_en gate_en
}
