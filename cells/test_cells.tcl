set test_cells {
    cc_pair_w4_l1_f8         {cc_pair {-w 4 -l 1 -fingers 8 -dummies 1}}
    cc_pair_w0p42_l0p15_f4   {cc_pair {-w 0.42 -l 0.15 -fingers 4 -dummies 1}}
    cc_pair_w1_l0p5_f12_d2   {cc_pair {-w 1 -l 0.5 -fingers 12 -dummies 2}}
    mirror_load_w8_l1_f8     {mirror_load {-w 8 -l 1 -fingers 8 -dummies 1}}
    mirror_load_w0p42_l0p15_f4 {mirror_load {-w 0.42 -l 0.15 -fingers 4 -dummies 1}}
    mirror_load_w2_l0p5_f4_d2 {mirror_load {-w 2 -l 0.5 -fingers 4 -dummies 2}}
    tail_mirror_w4_l1_r10    {tail_mirror {-w 4 -l 1 -ratio 10 -dummies 1}}
    tail_mirror_w0p42_l0p15_r2 {tail_mirror {-w 0.42 -l 0.15 -ratio 2 -dummies 1}}
    tail_mirror_w1_l0p5_r4_d2 {tail_mirror {-w 1 -l 0.5 -ratio 4 -dummies 2}}
    switch_bank_w0p42_l4_b3  {switch_bank {-w 0.42 -l 4 -bits 3}}
    switch_bank_w0p42_l0p15_b1 {switch_bank {-w 0.42 -l 0.15 -bits 1 -wn 0.42 -wp 0.42 -linv 0.15}}
    switch_bank_w1_l1_b2     {switch_bank {-w 1 -l 1 -bits 2 -wn 0.5 -wp 1}}
    mim_cap_w1_l1            {mim_cap {-w 1 -l 1}}
    mim_cap_w3_l5            {mim_cap {-w 3 -l 5}}
    mim_cap_w10_l10          {mim_cap {-w 10 -l 10}}
    mim_cap_w1_l20           {mim_cap {-w 1 -l 20}}
    cc_pair_w1_l0p355_f8     {cc_pair {-w 1 -l 0.355 -fingers 8 -dummies 1}}
    cc_pair_max              {cc_pair {-w 10 -l 10 -fingers 64 -dummies 4 -ring_width 2 -ring_gap 2}}
    mirror_load_max          {mirror_load {-w 10 -l 10 -fingers 64 -dummies 4 -ring_width 2 -ring_gap 2}}
    tail_mirror_max          {tail_mirror {-w 10 -l 10 -ratio 32 -dummies 4 -ring_width 2 -ring_gap 2}}
    switch_bank_max          {switch_bank {-w 2 -l 10 -bits 4 -wn 10 -wp 10 -linv 2 -ring_width 2 -ring_gap 2}}
    mim_cap_max              {mim_cap {-w 100 -l 100}}
    source_pair_w4_l1_f6     {source_pair {-w 4 -l 1 -fingers 6 -dummies 1}}
    source_pair_w0p42_l0p15_f4 {source_pair {-w 0.42 -l 0.15 -fingers 4 -dummies 1}}
    source_pair_w1_l0p5_f10_d2 {source_pair {-w 1 -l 0.5 -fingers 10 -dummies 2}}
    source_pair_max          {source_pair {-w 10 -l 10 -fingers 64 -dummies 4 -ring_width 2 -ring_gap 2}}
    bias_rows_n_mbp_mnb      {bias_rows {-type n -devices {{MBP 4 1 2 vbp ibias} {MNB 1 3.5 1 vbn vbn}}}}
    bias_rows_p_mpb_mpn      {bias_rows {-type p -devices {{MPB 4 1 1 vbp vbp} {MPN 4 1 1 vbn vbp}}}}
    bias_rows_n_w0p42_l0p15  {bias_rows {-type n -devices {{MA 0.42 0.15 1 a b} {MB 0.42 0.15 2 b b}}}}
    bias_rows_p_w0p42_l0p15  {bias_rows {-type p -devices {{MA 0.42 0.15 2 a b} {MB 0.42 0.15 1 b b}} -ring_width 0.29 -ring_gap 0.3}}
}
