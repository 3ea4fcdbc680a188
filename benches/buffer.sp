* Output buffer bench

.include ../circuits/buffer.sp
.param vcca=2.5 vdd=1.2
.param frequency=16.35e9 amplitude=0.4

* Supplies
vsupply vcca 0 {vcca}
vbias_supply vcca_bias 0 {vcca}
vlogic pd_n 0 {vdd}

* Bias cell on its own supply, its other outputs into their receivers' levels
xbias pd_n ivco idiv16 idiv8 idiv32 ibias ic2c icp iwin vref_lo vref_hi vpreset vcca_bias 0 bias
vivco ivco 0 1.0
vidiv16 idiv16 0 1.0
vidiv8 idiv8 0 1.0
vidiv32 idiv32 0 1.0
vic2c ic2c 0 1.0
vicp icp 0 1.0
viwin iwin 0 1.0

* Drive as the tank does
* The ac terms give the input admittance at the bias point, the sine the large-signal run.
vtank_p tank_p 0 dc {vcca} ac 0.5 sin({vcca} {amplitude} {frequency} 0 0 0)
vtank_n tank_n 0 dc {vcca} ac 0.5 180 sin({vcca} {amplitude} {frequency} 0 0 180)
rtank_p tank_p in_p 100
rtank_n tank_n in_n 100

* Buffer and its load
xbuffer in_p in_n out_p out_n ibias vcca 0 buffer
cload_p out_p 0 100f
cload_n out_n 0 100f

.control
set noaskquit

* Find the input capacitance
op
let ibias_v = v(ibias)
echo "ibias_v = $&ibias_v"
ac lin 1 16.35e9 16.35e9
let admittance = (v(tank_p) - v(in_p)) / 100 / v(in_p)
let cin_ff = imag(admittance) / (2 * pi * 16.35e9) * 1e15
echo "cin_ff = $&cin_ff"

* Run 40 cycles, 50 steps each
* The bases settle within 20 cycles, so the last 16 are measured.
tran 1.2p 2.5n 0 1.2p
let swing_pp = -1
let supply_avg = 1
let out_diff = v(out_p) - v(out_n)
meas tran swing_pp pp out_diff from=1.5n to=2.5n
meas tran supply_avg avg i(vsupply) from=1.5n to=2.5n

* Report
let swing_mv = swing_pp / 2 * 1000
let i_vcca_ma = -supply_avg * 1000
let power_mw = i_vcca_ma * v(vcca)[0]
if swing_pp > 0
  echo "swing_mv = $&swing_mv"
end
if supply_avg < 0
  echo "i_vcca_ma = $&i_vcca_ma"
  echo "power_mw = $&power_mw"
end

* Report the run time
rusage totalcputime
.endc

.end
