Off current of the pfets and of nfet_01v8_lvt against width

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8
.temp 25

* DEVICES
* Gate and body sit at the source and the drain is |supply| away. Drain and source take the
* 0.265 um diffusion of our single-finger devices, so junction leakage is included. Every
* figure also holds ngspice's gmin of 1e-12 S across the reverse-biased drain junction, which
* is 1.8 pA at 1.8 V. The default is kept because emchar and the sign-off benches run with it.
.subckt pfet_off D VDD w=1 l=0.15
XM D VDD VDD VDD sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.265*w} as={0.265*w} pd={2*w+0.53} ps={2*w+0.53}
.ends

.subckt pfet_hvt_off D VDD w=1 l=0.15
XM D VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w={w} l={l} ad={0.265*w} as={0.265*w} pd={2*w+0.53} ps={2*w+0.53}
.ends

.subckt nfet_lvt_off D w=1 l=0.15
XM D 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l} ad={0.265*w} as={0.265*w} pd={2*w+0.53} ps={2*w+0.53}
.ends

* TESTBENCH
* Each drain current flows through its own 0 V source, named by family and width.
VVDD VDD 0 {supply}

* pfet_01v8 L 0.15
Xp15_0p42 Dp15_0p42 VDD pfet_off w=0.42 l=0.15
Xp15_0p5 Dp15_0p5 VDD pfet_off w=0.5 l=0.15
Xp15_0p55 Dp15_0p55 VDD pfet_off w=0.55 l=0.15
Xp15_0p64 Dp15_0p64 VDD pfet_off w=0.64 l=0.15
Xp15_0p7 Dp15_0p7 VDD pfet_off w=0.7 l=0.15
Xp15_0p775 Dp15_0p775 VDD pfet_off w=0.775 l=0.15
Xp15_0p84 Dp15_0p84 VDD pfet_off w=0.84 l=0.15
Xp15_1p0 Dp15_1p0 VDD pfet_off w=1.0 l=0.15
Xp15_1p26 Dp15_1p26 VDD pfet_off w=1.26 l=0.15
Vp15_0p42 Dp15_0p42 0 0
Vp15_0p5 Dp15_0p5 0 0
Vp15_0p55 Dp15_0p55 0 0
Vp15_0p64 Dp15_0p64 0 0
Vp15_0p7 Dp15_0p7 0 0
Vp15_0p775 Dp15_0p775 0 0
Vp15_0p84 Dp15_0p84 0 0
Vp15_1p0 Dp15_1p0 0 0
Vp15_1p26 Dp15_1p26 0 0

* pfet_01v8 L 0.18
Xp18_0p42 Dp18_0p42 VDD pfet_off w=0.42 l=0.18
Xp18_0p5 Dp18_0p5 VDD pfet_off w=0.5 l=0.18
Xp18_0p55 Dp18_0p55 VDD pfet_off w=0.55 l=0.18
Xp18_0p64 Dp18_0p64 VDD pfet_off w=0.64 l=0.18
Xp18_0p7 Dp18_0p7 VDD pfet_off w=0.7 l=0.18
Xp18_0p775 Dp18_0p775 VDD pfet_off w=0.775 l=0.18
Xp18_0p84 Dp18_0p84 VDD pfet_off w=0.84 l=0.18
Xp18_1p0 Dp18_1p0 VDD pfet_off w=1.0 l=0.18
Xp18_1p26 Dp18_1p26 VDD pfet_off w=1.26 l=0.18
Vp18_0p42 Dp18_0p42 0 0
Vp18_0p5 Dp18_0p5 0 0
Vp18_0p55 Dp18_0p55 0 0
Vp18_0p64 Dp18_0p64 0 0
Vp18_0p7 Dp18_0p7 0 0
Vp18_0p775 Dp18_0p775 0 0
Vp18_0p84 Dp18_0p84 0 0
Vp18_1p0 Dp18_1p0 0 0
Vp18_1p26 Dp18_1p26 0 0

* pfet_01v8_hvt L 0.15
Xh15_0p42 Dh15_0p42 VDD pfet_hvt_off w=0.42 l=0.15
Xh15_0p5 Dh15_0p5 VDD pfet_hvt_off w=0.5 l=0.15
Xh15_0p55 Dh15_0p55 VDD pfet_hvt_off w=0.55 l=0.15
Xh15_0p64 Dh15_0p64 VDD pfet_hvt_off w=0.64 l=0.15
Xh15_0p7 Dh15_0p7 VDD pfet_hvt_off w=0.7 l=0.15
Xh15_0p775 Dh15_0p775 VDD pfet_hvt_off w=0.775 l=0.15
Xh15_0p84 Dh15_0p84 VDD pfet_hvt_off w=0.84 l=0.15
Xh15_1p0 Dh15_1p0 VDD pfet_hvt_off w=1.0 l=0.15
Xh15_1p26 Dh15_1p26 VDD pfet_hvt_off w=1.26 l=0.15
Vh15_0p42 Dh15_0p42 0 0
Vh15_0p5 Dh15_0p5 0 0
Vh15_0p55 Dh15_0p55 0 0
Vh15_0p64 Dh15_0p64 0 0
Vh15_0p7 Dh15_0p7 0 0
Vh15_0p775 Dh15_0p775 0 0
Vh15_0p84 Dh15_0p84 0 0
Vh15_1p0 Dh15_1p0 0 0
Vh15_1p26 Dh15_1p26 0 0

* nfet_01v8_lvt L 0.15
Xn15_0p42 Dn15_0p42 nfet_lvt_off w=0.42 l=0.15
Xn15_0p5 Dn15_0p5 nfet_lvt_off w=0.5 l=0.15
Xn15_0p55 Dn15_0p55 nfet_lvt_off w=0.55 l=0.15
Xn15_0p64 Dn15_0p64 nfet_lvt_off w=0.64 l=0.15
Xn15_0p7 Dn15_0p7 nfet_lvt_off w=0.7 l=0.15
Xn15_0p775 Dn15_0p775 nfet_lvt_off w=0.775 l=0.15
Xn15_0p84 Dn15_0p84 nfet_lvt_off w=0.84 l=0.15
Xn15_1p0 Dn15_1p0 nfet_lvt_off w=1.0 l=0.15
Xn15_1p26 Dn15_1p26 nfet_lvt_off w=1.26 l=0.15
Vn15_0p42 VDD Dn15_0p42 0
Vn15_0p5 VDD Dn15_0p5 0
Vn15_0p55 VDD Dn15_0p55 0
Vn15_0p64 VDD Dn15_0p64 0
Vn15_0p7 VDD Dn15_0p7 0
Vn15_0p775 VDD Dn15_0p775 0
Vn15_0p84 VDD Dn15_0p84 0
Vn15_1p0 VDD Dn15_1p0 0
Vn15_1p26 VDD Dn15_1p26 0

.control
set num_threads=1
op
foreach family p15 p18 h15 n15
  foreach width 0p42 0p5 0p55 0p64 0p7 0p775 0p84 1p0 1p26
    let current = i(v{$family}_{$width}) * 1e12
    echo "off_pa $family $width $&current"
  end
end
quit
.endc
.end
