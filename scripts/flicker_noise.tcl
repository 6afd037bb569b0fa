#!/usr/bin/env tclsh
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    puts stderr "flicker_noise: PDK_ROOT is not set"
    exit 1
}
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file isfile $library]} {
    puts stderr "flicker_noise: no $library"
    exit 1
}
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] flicker-noise-[pid]]
file mkdir $folder
set deck [open [file join $folder deck.sp] w]
puts $deck "flicker noise of the op-amp's pair device and load, referred to the gate"
puts $deck ".lib $library tt"
puts $deck {vd d 0 dc 0.9
vm d dd 0
* pair device as sized, its gate voltage stepped up to about 65 uA
vg g 0 dc 0.6 ac 1
xn dd g 0 0 sky130_fd_pr__nfet_01v8 w=28.38 l=0.25 nf=6
h1 out 0 vm 1
* load as sized, its gate voltage stepped down to about 65 uA
vp vdd 0 1.8
vgp gp 0 dc 0.9 ac 1
vdp dp 0 dc 0.9
vmp dp ddp 0
xp ddp gp vdd vdd sky130_fd_pr__pfet_01v8 w=16.88 l=0.38 nf=4
h2 outp 0 vmp 1
.control
* find the gate voltages for 65 uA
let vgn = 0.4
repeat 60
  alter vg dc = vgn
  op
  let idn = i(vm)
  if idn lt 65e-6
    let vgn = vgn + 0.005
  end
end
print vgn i(vm)
noise v(out) vg dec 2 1e3 1e7 1
setplot previous
print frequency inoise_spectrum
setplot const
let vgpv = 0.9
repeat 100
  alter vgp dc = vgpv
  op
  let idp = -i(vmp)
  if idp lt 65e-6
    let vgpv = vgpv - 0.005
  end
end
print vgpv i(vmp)
noise v(outp) vgp dec 2 1e3 1e7 1
setplot previous
print frequency inoise_spectrum
.endc
.end}
close $deck

# the kit's compatibility mode, as signoff sets it
set init [open [file join $folder .spiceinit] w]
puts $init "set ngbehavior=hsa"
close $init
cd $folder
set status [catch {exec ngspice -b deck.sp 2>@1} output]
cd /
file delete -force $folder
puts $output
exit $status
