minroc_comp input charge on the ramp
* ============================================================================
* comp_input.sp   Comparator input capacitance against supply
* ============================================================================

.param vth=0.5

* ----------------------------------------------------------------------------
* Supply, bias and threshold
* ----------------------------------------------------------------------------
vdd      vdd    0      {vdd}
vaux     vaux   0      {vdd}

ibias    vaux   sink   5u
xsink_d  sink   sink   0    0    sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_o  ib     sink   0    0    sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

vthr     inn    0      {vth}

* ----------------------------------------------------------------------------
* Ramp through an ammeter
* ----------------------------------------------------------------------------
* 10 mV/ns, the oscillator's slope, from under the ramp's start to over its
* peak. The ammeter's charge between two levels over their difference is
* the input's share of the ramp node's capacitance, with the pair turning
* off near V_TH included.

vramp    drive  0      pwl(0 0.10 55n 0.65)
vmeter   drive  inp    0

xdut     inp    inn    out  ib   vdd  0    minroc_comp
cout     out    0      20f

* ----------------------------------------------------------------------------
* Both supply ends
* ----------------------------------------------------------------------------
.control
set num_threads=1
foreach supply 1.62 1.98
  alterparam vdd = $supply
  reset
  tran 0.02n 55n
  let charge = integ(i(vmeter))
  meas tran t_low  when v(inp)=0.15
  meas tran t_mid  when v(inp)=0.45
  meas tran t_high when v(inp)=0.60
  meas tran q_low  find charge at=t_low
  meas tran q_mid  find charge at=t_mid
  meas tran q_high find charge at=t_high
  let c_window = (q_mid - q_low) / 0.30 * 1e15
  let c_ramp   = (q_high - q_low) / 0.45 * 1e15
  if $supply = 1.62
    set window_low = "$&c_window"
    set ramp_low = "$&c_ramp"
  else
    set window_high = "$&c_window"
    set ramp_high = "$&c_ramp"
  end
end
let window_ff_per_v = ($window_high - $window_low) / 0.36
let ramp_ff_per_v = ($ramp_high - $ramp_low) / 0.36
echo "input_ff_low = $ramp_low"
echo "input_ff_high = $ramp_high"
echo "input_ff_per_v = $&ramp_ff_per_v"
echo "window_ff_per_v = $&window_ff_per_v"
.endc

.end
