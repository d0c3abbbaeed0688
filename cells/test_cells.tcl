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
    cascode_pair_n_w0p42_l0p15_f4 {cascode_pair {-type n -w 0.42 -l 0.15 -fingers 4 -dummies 1}}
    cascode_pair_p_w0p42_l0p15_f4 {cascode_pair {-type p -w 0.42 -l 0.15 -fingers 4 -dummies 1}}
    cascode_pair_p_w2_l1_f4  {cascode_pair {-type p -w 2 -l 1 -fingers 4 -dummies 1}}
    cascode_pair_n_w1_l0p5_f8_d2 {cascode_pair {-type n -w 1 -l 0.5 -fingers 8 -dummies 2}}
    cascode_pair_max         {cascode_pair {-type p -w 10 -l 10 -fingers 64 -dummies 4 -ring_width 2 -ring_gap 2}}
    cascode_mirror_w0p42_l0p15_f4 {cascode_mirror {-w 0.42 -l 0.15 -fingers 4 -cw 0.42 -cl 0.15 -cfingers 4 -dummies 1}}
    cascode_mirror_w1_l1_f4  {cascode_mirror {-w 1 -l 1 -fingers 4 -cw 1 -cl 1 -cfingers 4 -dummies 1}}
    cascode_mirror_w2_l0p5_f32_c4_d2 {cascode_mirror {-w 2 -l 0.5 -fingers 32 -cw 1 -cl 0.5 -cfingers 4 -dummies 2}}
    cascode_mirror_max       {cascode_mirror {-w 10 -l 10 -fingers 64 -cw 10 -cl 10 -cfingers 64 -dummies 4 -ring_width 2 -ring_gap 2}}
    logic_row_wn0p42_wp0p42_l0p15_g1 {logic_row {-gates {{inv y a}} -inputs a -outputs y -wn 0.42 -wp 0.42 -l 0.15}}
    logic_row_wn1_wp2_l0p5_g3 {logic_row {-gates {{nand2 x a b} {nor2 y x c} {inv z y}} -inputs {a b c} -outputs {z y} -wn 1 -wp 2 -l 0.5}}
    logic_row_wn0p42_wp0p84_l0p15_g11 {logic_row {-gates {{nor2 nor10 code1 code0} {inv or10 nor10} {nand2 nand10 code1 code0}
        {inv and10 nand10} {nor2 t1 code2 or10} {nor2 t2 code2 code1} {nor2 t3 code2 and10} {inv t4 code2}
        {nand2 t5 code2 or10} {nand2 t6 code2 code1} {nand2 t7 code2 and10}}
        -inputs {code0 code1 code2} -outputs {t1 t2 t3 t4 t5 t6 t7} -wn 0.42 -wp 0.84 -l 0.15}}
    logic_row_max {logic_row {-gates {{inv b0 a0} {inv b1 a1} {inv b2 a2} {inv b3 a3}
        {nand2 l0 b1 b0} {nand2 l1 b1 a0} {nand2 l2 a1 b0} {nand2 l3 a1 a0}
        {nand2 h0 b3 b2} {nand2 h1 b3 a2} {nand2 h2 a3 b2} {nand2 h3 a3 a2}
        {nor2 y0 l0 h0} {nor2 y1 l1 h0} {nor2 y2 l2 h0} {nor2 y3 l3 h0}
        {nor2 y4 l0 h1} {nor2 y5 l1 h1} {nor2 y6 l2 h1} {nor2 y7 l3 h1}
        {nor2 y8 l0 h2} {nor2 y9 l1 h2} {nor2 y10 l2 h2} {nor2 y11 l3 h2}
        {nor2 y12 l0 h3} {nor2 y13 l1 h3} {nor2 y14 l2 h3} {nor2 y15 l3 h3}
        {inv e0 b0} {inv e1 b1} {inv e2 b2} {inv e3 b3}}
        -inputs {a0 a1 a2 a3} -outputs {y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 e0 e1 e2 e3}
        -wn 10 -wp 10 -l 2 -ring_width 2 -ring_gap 2}}
    shunt_strings_w0p42_l0p15_g2 {shunt_strings {-w 0.42 -l 0.15 -units {1 2}}}
    shunt_strings_w0p42_l4_g7 {shunt_strings {-w 0.42 -l 4 -units {2 2 4 4 8 8 4}}}
    shunt_strings_w1_l1_g2_r5 {shunt_strings {-w 1 -l 1 -units {3 5} -row_units 5}}
    shunt_strings_max        {shunt_strings {-w 2 -l 10 -units {16 16 16 16 16 16 16 16} -row_units 32 -dummies 4 -ring_width 2 -ring_gap 2}}
    source_pair_w4_l1_f6     {source_pair {-w 4 -l 1 -fingers 6 -dummies 1}}
    source_pair_w0p42_l0p15_f4 {source_pair {-w 0.42 -l 0.15 -fingers 4 -dummies 1}}
    source_pair_w1_l0p5_f10_d2 {source_pair {-w 1 -l 0.5 -fingers 10 -dummies 2}}
    source_pair_max          {source_pair {-w 10 -l 10 -fingers 64 -dummies 4 -ring_width 2 -ring_gap 2}}
    bias_rows_n_mbp_mnb      {bias_rows {-type n -devices {{MBP 4 1 2 vbp ibias} {MNB 1 3.5 1 vbn vbn}}}}
    bias_rows_p_mpb_mpn      {bias_rows {-type p -devices {{MPB 4 1 1 vbp vbp} {MPN 4 1 1 vbn vbp}}}}
    bias_rows_n_w0p42_l0p15  {bias_rows {-type n -devices {{MA 0.42 0.15 1 a b} {MB 0.42 0.15 2 b b}}}}
    bias_rows_p_w0p42_l0p15  {bias_rows {-type p -devices {{MA 0.42 0.15 2 a b} {MB 0.42 0.15 1 b b}} -ring_width 0.29 -ring_gap 0.3}}
}
