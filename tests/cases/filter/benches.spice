* bench parameters as the sizing writes them to build/size/benches.spice
.param source_ohm=50 lattice_ohm=500 dac_unit_ohm=145600 load_pf=0.5 vrefp=1.4 vrefn=0.4 lsb_v=0.0625
.param strip_tc1=0.00047315 strip_tc2=1.12304e-06
