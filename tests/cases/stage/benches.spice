* bench parameters as the sizing writes them to build/size/benches.spice
.param source_ohm=50 lattice_ohm=500 dac_unit_ohm=145600 dac_units=15 load_pf=0.5
.param strip_tc1=0.00047315 strip_tc2=1.12304e-06
.param vrefp=1.4 vrefn=0.4 vcm=0.9 lsb_v=0.0625
.param opamp_load_ohm=36e3 opamp_load_f=0.94e-12
.param input_ohm=4000 delay_target_ns=7.35 residue_mhz=2.3 lattice_alone_ns=9.6
