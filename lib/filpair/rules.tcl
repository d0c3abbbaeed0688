namespace eval filpair {
    variable grid 0.005

    # design rules in um
    variable rule
    array set rule {
        difftap.1   0.15
        difftap.3   0.27
        difftap.8   0.18
        difftap.9   0.34
        difftap.10  0.18
        difftap.11  0.13
        poly.1a     0.15
        poly.2      0.21
        poly.4      0.075
        poly.7      0.25
        poly.8      0.13
        licon.1     0.17
        licon.2     0.17
        licon.5a    0.04
        licon.5c    0.06
        licon.8     0.05
        licon.8a    0.08
        licon.11    0.055
        licon.14    0.19
        licon.9     0.11
        licon.15    0.1
        npc.2       0.27
        psdm.5a     0.125
        li.1        0.17
        li.3        0.17
        li.5        0.08
        ct.1        0.17
        ct.2        0.19
        ct.4        0.0
        m1.1        0.14
        m1.2        0.14
        m1.4        0.03
        m1.5        0.06
        via.1a      0.15
        via.2       0.17
        via.4a      0.055
        via.5a      0.085
        m2.1        0.14
        m2.2        0.14
        m2.4        0.055
        m2.5        0.085
        via2.1a     0.2
        via2.2      0.2
        via2.4      0.04
        via2.4a     0.085
        m3.1        0.3
        m3.2        0.3
        m3.4        0.065
        m3.6        0.24
        via3.4      0.06
        m4.3        0.065
        capm.1      1.0
        capm.3      0.14
        capm.4      0.14
        nwell.1     0.84
        nwell.2a    1.27
        lu.2        15.0
        lu.3        15.0
    }
    # a ratio, not a length
    set rule(capm.6) 20

    # smallest binned device
    variable device_min
    array set device_min {w 0.42 l 0.15}
}
