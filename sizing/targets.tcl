# The load's |Vgs| is capped at load_vsg_max to keep the diode node high enough for the pair at
# the low-supply corners.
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

# The shunt switches and their inverters keep the sizes that set the gain steps.
set fixed_devices {
    {MS0 switch   nfet_01v8 0.42 4    1}
    {MS1 switch   nfet_01v8 0.42 4    2}
    {MS2 switch   nfet_01v8 0.42 4    4}
    {MN  inverter nfet_01v8 0.42 0.15 1}
    {MP  inverter pfet_01v8 0.84 0.15 1}
}
