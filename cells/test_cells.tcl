# test cells of the primitive library: cell name, procedure and its parameters
set test_cells {
    cc_pair_w4_l1_f8         {cc_pair {-w 4 -l 1 -fingers 8 -dummies 1}}
    cc_pair_w0p42_l0p15_f4   {cc_pair {-w 0.42 -l 0.15 -fingers 4 -dummies 1}}
    cc_pair_w1_l0p5_f12_d2   {cc_pair {-w 1 -l 0.5 -fingers 12 -dummies 2}}
    mim_cap_w1_l1            {mim_cap {-w 1 -l 1}}
    mim_cap_w3_l5            {mim_cap {-w 3 -l 5}}
    mim_cap_w10_l10          {mim_cap {-w 10 -l 10}}
    mim_cap_w1_l20           {mim_cap {-w 1 -l 20}}
}
