* kit sg13g2_inv_1 driver into a capacitor, typ, input slew 0.0966 ns
* The decks of rageta capacitance-check (bench/templates/drive_deck.sp and
* drive_control.sp) with both edges in one circuit and the capacitor swept.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option itl1=200 itl4=50

vdd vdd 0 1.2
vss vss 0 0

.subckt rageta_drive_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends

* pin rising: the driver input falls
vramp_r in_r 0 pwl(0 1.2 2e-11 1.2 1.81e-10 0)
xdrive_r pin_r in_r vdd vss rageta_drive_inv_1
cpin_r pin_r 0 1f

* pin falling: the driver input rises
vramp_f in_f 0 pwl(0 0 2e-11 0 1.81e-10 1.2)
xdrive_f pin_f in_f vdd vss rageta_drive_inv_1
cpin_f pin_f 0 1f

.control
set noaskquit
set num_threads=1
setplot const
let step = 0
while step <= 24
  setplot const
  let capacitance = step * 0.25e-15
  alter cpin_r $&capacitance
  alter cpin_f $&capacitance
  tran 8.05e-13 8.42e-10 0 8.05e-13
  meas tran rise_delay trig v(in_r) val=0.6 fall=1 targ v(pin_r) val=0.6 rise=1
  meas tran fall_delay trig v(in_f) val=0.6 rise=1 targ v(pin_f) val=0.6 fall=1
  echo "sweep $&capacitance $&rise_delay $&fall_delay"
  destroy all
  setplot const
  let step = step + 1
end
quit
.endc
.end
