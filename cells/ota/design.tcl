# device sizes of the OTA: flavour, W of one finger and L in um, fingers
# read by sizing.tcl (the hand analysis), netlist.tcl (the schematic) and
# layout.tcl; the library's arrays pair their fingers on shared drains, so
# every device has an even count
set design {
    mb1  {flavour nfet_01v8     w 1    l 4 fingers 2}
    mb2  {flavour nfet_01v8     w 1    l 4 fingers 2}
    mb3  {flavour pfet_01v8     w 7.25 l 1 fingers 2}
    mb4  {flavour pfet_01v8     w 7.25 l 1 fingers 2}
    mb5  {flavour nfet_01v8_lvt w 1.3  l 6 fingers 2}
    mb6  {flavour pfet_01v8     w 7.25 l 1 fingers 2}
    mbc  {flavour pfet_01v8_lvt w 5    l 1 fingers 10}
    mza  {flavour nfet_01v8_lvt w 0.5  l 1 fingers 2}
    mzb  {flavour nfet_01v8_lvt w 1.715 l 1 fingers 2}
    m5   {flavour pfet_01v8     w 7.25 l 1 fingers 18}
    m1c  {flavour pfet_01v8_lvt w 10   l 1 fingers 30}
    m6   {flavour nfet_01v8_lvt w 4.75 l 1 fingers 22}
    m7   {flavour pfet_01v8     w 10   l 1 fingers 22}
    rz   {flavour nfet_01v8_lvt w 3    l 1 fingers 2}
}

# cells of the primitives: the pair, the load and the choppers are drawn
# to these sizes in cells/prims
set cells {
    pair    {cell pair_ota    flavour pfet_01v8_lvt w 9.4 l 1.5 fingers 64}
    load    {cell mirror_ota  flavour nfet_01v8_lvt w 6.75 l 3 fingers 8 cascode_w 5 cascode_l 1 cascode_fingers 8}
    ch1     {cell chopper_in  nmos_w 12 nmos_l 0.15 pmos_w 20 pmos_l 0.35}
    ch2     {cell chopper_out nmos_w 2 nmos_l 0.15 pmos_w 4 pmos_l 0.35}
    cc      {cell cap_miller  units 32 unit_w 10 unit_l 10}
    clock   {cell clock_driver}
}

# vbpc divider from vdd, in units of xhigh_po W 0.69 at an extracted l of 4 um
set divider {device sky130_fd_pr__res_xhigh_po_0p69 l 4 top 18 bottom 12}

# chopping frequency; clk runs at twice it
set fch_hz 100e3
