* Leodub output stage return loss

* pads, ESD, tail DACs and bias are not listed in this configuration
.include $ROOT/build/xschem/pad_esd.spice

Vvcc vcc 0 {vcc}

* quad bases at the predriver's output levels through its 100 ohm load, every tap at data 1
Vhigh base_high 0 {vcc-0.95}
Vlow base_low 0 {vcc-1.25}
Rb0p base_high in0p 100
Rb0n base_low in0n 100
Rb1p base_high in1p 100
Rb1n base_low in1n 100
Rb2p base_high in2p 100
Rb2n base_low in2n 100
Rb3p base_high in3p 100
Rb3n base_low in3n 100
Rb4p base_high in4p 100
Rb4n base_low in4n 100

* tail DACs and bias, main at code 15 and sign 0, the others at code 0 with their bleeds
.include $ROOT/build/xschem/tap_dac.spice
.include $ROOT/build/xschem/bias.spice
Vvdd vdd 0 {vdd}
Iref 0 iref 100u
Xbias iref vbn vcc vdd 0 bias
Vcode code_high 0 {vdd}
xdac0 0 0 0 0 0 vbn tp0 tm0 vdd 0 tap_dac m=2
xdac1 code_high code_high code_high code_high 0 vbn tp1 tm1 vdd 0 tap_dac m=5
xdac2 0 0 0 0 0 vbn tp2 tm2 vdd 0 tap_dac m=3
xdac3 0 0 0 0 0 vbn tp3 tm3 vdd 0 tap_dac m=3
xdac4 0 0 0 0 0 vbn tp4 tm4 vdd 0 tap_dac m=2

xout in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n tp0 tm0 tp1 tm1 tp2 tm2 tp3 tm3 tp4 tm4 padp padn vcc 0 out_stage
xpad padp padn vcc 0 pad_esd

* 100 ohm differential port as two 50 ohm halves, centre tap at AC ground
Rportp padp portp 50
Rportn padn portn 50
Vportp portp centre dc 0 ac 0.5
Vportn centre portn dc 0 ac 0.5
Ccentre centre 0 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

echo stage: differential
ac lin 500 10meg 5g
let pad_v = v(padp)-v(padn)
let pad_i = (v(portp)-v(padp)-v(portn)+v(padn))/100
let zdd = pad_v/pad_i
let rl_db = -20*log10(mag((zdd-100)/(zdd+100)))
wrdata return_loss_stage.dat rl_db zdd

rusage time
.endc

.end
