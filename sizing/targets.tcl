# sizing targets; every sizing choice is made from these and nowhere else

# gm/Id and |Vgs| are taken at Itail/2 and |Vds| = vds_mid on the table_corner, source on the body.
# The pair takes the smallest multiple of pair_step fingers that reaches pair_gm_id (1/V), and the
# load the smallest multiple of load_step whose |Vgs| is at most load_vsg_max, which keeps the
# diode node high enough for the pair at the low-supply corners.
set targets {
    itail             100e-6
    iref              10e-6
    length            1
    pair_finger_w     4
    pair_step         4
    pair_gm_id        13.0
    load_finger_w     8
    load_step         4
    load_vsg_max      1.18
    tail_finger_w     4
    reference_fingers 2
    max_fingers       16
    vds_mid           0.9
    table_corner      tt
}

# shunt switches and their inverters keep the sizes the gain steps were set with
set fixed_devices {
    {MS0 switch   nfet_01v8 0.42 4    1}
    {MS1 switch   nfet_01v8 0.42 4    2}
    {MS2 switch   nfet_01v8 0.42 4    4}
    {MN  inverter nfet_01v8 0.42 0.15 1}
    {MP  inverter pfet_01v8 0.84 0.15 1}
}
