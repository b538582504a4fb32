[case]
about = "ILFD lock range cut to 0.2 %, so at most one code locks at any band and no band has a window. The search must end in cal_fail with hold high."
kind = "no_window"
plant = "tt"
ratio = 15.96
ilfd_lock_share = 0.002
limit_us = 2000
