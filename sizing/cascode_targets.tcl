# The pair, tail and reference come from the gain cell's table. x_level is where the mirror
# input sits in the cell, so the fold node can be found with the cascode at its own Vsd.
set cascode_targets {
    ibranch            15e-6
    vcm                0.85
    x_level            0.75
    source_finger_w    4
    source_l           1
    max_source_fingers 12
    bias_l_candidates  {2 2.5 3 3.5 4}
    table_corner       tt
}

# The cascodes and the mirror are split into four fingers so that each matched pair can be
# drawn in a common-centroid order with runs that start and end on the source.
set cascode_fixed_devices {
    {MC1  cascode pfet_01v8 2    1    4}
    {MC2  cascode pfet_01v8 2    1    4}
    {MN1  mirror  nfet_01v8 1    1    4}
    {MN2  mirror  nfet_01v8 1    1    4}
    {MN1C cascode nfet_01v8 1    1    4}
    {MN2C cascode nfet_01v8 1    1    4}
    {MBP  bias    nfet_01v8 4    1    2}
    {MPB  bias    pfet_01v8 4    1    1}
    {MPN  bias    pfet_01v8 4    1    1}
}

# The NMOS cascode bias diode takes the length that leaves MN1 and MN1C the most headroom.
set cascode_bias_diode {MNB bias nfet_01v8 1 1}

# Every shunt unit is one device, 0.42 by 4 um. A group's count is its units in series, so the
# conductances at codes 6 down to 0 are 2, 3, 4, 6, 8, 12 and 16 eighths of a unit.
set cascode_law_devices {
    {MS1  shunt   nfet_01v8 0.42 4    2}
    {MS2  shunt   nfet_01v8 0.42 4    2}
    {MS3  shunt   nfet_01v8 0.42 4    4}
    {MS4  shunt   nfet_01v8 0.42 4    4}
    {MS5  shunt   nfet_01v8 0.42 4    8}
    {MS6  shunt   nfet_01v8 0.42 4    8}
    {MS7  shunt   nfet_01v8 0.42 4    4}
    {MDN  logic   nfet_01v8 0.42 0.15 1}
    {MDP  logic   pfet_01v8 0.84 0.15 1}
}
