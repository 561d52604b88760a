d_hold bench: hold time of D and A at the control logic's pins, writes with the input changing late
.include $ROOT/build/logic/sram_ctrl.spice

* TIMING
* CLK crosses half supply at 2 ns and every period after it. Reset ends at 3 ns, READY rises at the
* falling edge at 4 ns, so the edge at 6 ns is the first write (cycle 0).
* The inputs toggle with a period one step longer than the clock's, a vernier, so each write sees
* its inputs change one step later than the write before. The first run sweeps every bit together
* in coarse steps. The second spreads the groups 10 ps apart over the last coarse step that failed.
.param period=4n edge=100p first=6n
.param d_start=0 d_step=160p d_spread=0
.param a_start=-320p a_step=80p a_spread=0

* SUPPLIES
VDD VDD 0 {vdd}

* HOST CLOCK AND RESET
VSCLK CLK_S 0 PULSE(0 {vdd} {2n - edge/2} {edge} {edge} {period/2 - edge} {period})
VSRST RST_N_S 0 PWL(0 0 {3n - edge/2} 0 {3n + edge/2} {vdd})
VSCE CE_S 0 {vdd}
VSWE WE_S 0 {vdd}
VSSLEEP SLEEP_S 0 0
RHCLK CLK CLK_S 300
RHRST_N RST_N RST_N_S 2000
RHCE CE CE_S 2000
RHWE WE WE_S 2000
RHSLEEP SLEEP SLEEP_S 2000

* HOST DATA, EIGHT GROUPS OF AN EVEN AND AN ODD BIT
* Even bits start low and odd bits high, so the first write expects AAAA and every later one the inverse.
* Bits 2g and 2g+1 form group g.
VSD0E DS0E 0 PULSE(0 {vdd} {first + d_start + 0*d_spread - edge/2} {edge} {edge} {period + d_step - edge} {2*(period + d_step)})
VSD0O DS0O 0 PULSE({vdd} 0 {first + d_start + 0*d_spread - edge/2} {edge} {edge} {period + d_step - edge} {2*(period + d_step)})
VSD1E DS1E 0 PULSE(0 {vdd} {first + d_start + 1*d_spread - edge/2} {edge} {edge} {period + d_step - edge} {2*(period + d_step)})
VSD1O DS1O 0 PULSE({vdd} 0 {first + d_start + 1*d_spread - edge/2} {edge} {edge} {period + d_step - edge} {2*(period + d_step)})
VSD2E DS2E 0 PULSE(0 {vdd} {first + d_start + 2*d_spread - edge/2} {edge} {edge} {period + d_step - edge} {2*(period + d_step)})
VSD2O DS2O 0 PULSE({vdd} 0 {first + d_start + 2*d_spread - edge/2} {edge} {edge} {period + d_step - edge} {2*(period + d_step)})
VSD3E DS3E 0 PULSE(0 {vdd} {first + d_start + 3*d_spread - edge/2} {edge} {edge} {period + d_step - edge} {2*(period + d_step)})
VSD3O DS3O 0 PULSE({vdd} 0 {first + d_start + 3*d_spread - edge/2} {edge} {edge} {period + d_step - edge} {2*(period + d_step)})
VSD4E DS4E 0 PULSE(0 {vdd} {first + d_start + 4*d_spread - edge/2} {edge} {edge} {period + d_step - edge} {2*(period + d_step)})
VSD4O DS4O 0 PULSE({vdd} 0 {first + d_start + 4*d_spread - edge/2} {edge} {edge} {period + d_step - edge} {2*(period + d_step)})
VSD5E DS5E 0 PULSE(0 {vdd} {first + d_start + 5*d_spread - edge/2} {edge} {edge} {period + d_step - edge} {2*(period + d_step)})
VSD5O DS5O 0 PULSE({vdd} 0 {first + d_start + 5*d_spread - edge/2} {edge} {edge} {period + d_step - edge} {2*(period + d_step)})
VSD6E DS6E 0 PULSE(0 {vdd} {first + d_start + 6*d_spread - edge/2} {edge} {edge} {period + d_step - edge} {2*(period + d_step)})
VSD6O DS6O 0 PULSE({vdd} 0 {first + d_start + 6*d_spread - edge/2} {edge} {edge} {period + d_step - edge} {2*(period + d_step)})
VSD7E DS7E 0 PULSE(0 {vdd} {first + d_start + 7*d_spread - edge/2} {edge} {edge} {period + d_step - edge} {2*(period + d_step)})
VSD7O DS7O 0 PULSE({vdd} 0 {first + d_start + 7*d_spread - edge/2} {edge} {edge} {period + d_step - edge} {2*(period + d_step)})
RHD0 D0 DS0E 2000
RHD1 D1 DS0O 2000
RHD2 D2 DS1E 2000
RHD3 D3 DS1O 2000
RHD4 D4 DS2E 2000
RHD5 D5 DS2O 2000
RHD6 D6 DS3E 2000
RHD7 D7 DS3O 2000
RHD8 D8 DS4E 2000
RHD9 D9 DS4O 2000
RHD10 D10 DS5E 2000
RHD11 D11 DS5O 2000
RHD12 D12 DS6E 2000
RHD13 D13 DS6O 2000
RHD14 D14 DS7E 2000
RHD15 D15 DS7O 2000

* HOST ADDRESS, ONE GROUP A BIT
VSA0 A0_S 0 PULSE(0 {vdd} {first + a_start + 0*a_spread - edge/2} {edge} {edge} {period + a_step - edge} {2*(period + a_step)})
VSA1 A1_S 0 PULSE({vdd} 0 {first + a_start + 1*a_spread - edge/2} {edge} {edge} {period + a_step - edge} {2*(period + a_step)})
VSA2 A2_S 0 PULSE(0 {vdd} {first + a_start + 2*a_spread - edge/2} {edge} {edge} {period + a_step - edge} {2*(period + a_step)})
VSA3 A3_S 0 PULSE({vdd} 0 {first + a_start + 3*a_spread - edge/2} {edge} {edge} {period + a_step - edge} {2*(period + a_step)})
RHA0 A0 A0_S 2000
RHA1 A1 A1_S 2000
RHA2 A2 A2_S 2000
RHA3 A3 A3_S 2000

* CONTROL LOGIC
XCTL CLK RST_N CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SLEEP
+ AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ WE_Q GO SLP SLP_N READY VDD 0 sram_ctrl

* OUTPUT LOADS, A GATE INPUT OF THE COLUMN OR DECODER EACH
CDQ0 DQ0 0 8f
CDQ1 DQ1 0 8f
CDQ2 DQ2 0 8f
CDQ3 DQ3 0 8f
CDQ4 DQ4 0 8f
CDQ5 DQ5 0 8f
CDQ6 DQ6 0 8f
CDQ7 DQ7 0 8f
CDQ8 DQ8 0 8f
CDQ9 DQ9 0 8f
CDQ10 DQ10 0 8f
CDQ11 DQ11 0 8f
CDQ12 DQ12 0 8f
CDQ13 DQ13 0 8f
CDQ14 DQ14 0 8f
CDQ15 DQ15 0 8f
CAQ0 AQ0 0 8f
CAQ1 AQ1 0 8f
CAQ2 AQ2 0 8f
CAQ3 AQ3 0 8f
CWEQ WE_Q 0 8f
CGO GO 0 8f

.option klu method=gear
.control
set num_threads=1
save v(vdd) v(clk)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) v(dq5) v(dq6) v(dq7) v(dq8) v(dq9) v(dq10) v(dq11) v(dq12) v(dq13) v(dq14) v(dq15)
+ v(a0) v(a1) v(a2) v(a3) v(aq0) v(aq1) v(aq2) v(aq3)
echo "" > samples.txt
let d_failed = -1
let a_failed = -1

* Steps are held to 30 ps because a longer step lets the flip-flops' race shift by one 10 ps step
* (tt: 0.214 ns at 100 ps or more, 0.225 ns at 30 and 10 ps).
foreach stage 1 2
  if $stage = 1
    let cycles = 7
    tran 30p 33.6n
  else
    * FINE RUN OVER THE LAST FAILING COARSE STEP
    let d_next = (d_failed + 1) * 160e-12 - 150e-12
    let a_next = -320e-12 + (a_failed + 1) * 80e-12 - 70e-12
    alterparam d_start = $&d_next
    alterparam d_spread = 10p
    alterparam d_step = 80p
    alterparam a_start = $&a_next
    alterparam a_spread = 10p
    alterparam a_step = 40p
    reset
    let cycles = 2
    tran 30p 13.6n
  end
  rusage totiter traniter tranpoints accept rejected trantime
  let half = v(vdd)[0] / 2

  * CAPTURED WORDS
  * Each line holds the kind, run, cycle, bit, delay from CLK to the input at half supply, the bit the
  * input held before the edge and the register's level over the supply before the next edge. A meas
  * that finds no event keeps its old value, so each starts from a value no bench can produce.
  let cycle = 0
  while cycle lt cycles
    let clock_edge = 6e-9 + cycle * 4e-9
    let window = clock_edge - 1.5e-9
    let sample_time = clock_edge + 3.5e-9
    let bit = 0
    while bit lt 20
      if bit lt 16
        let kind = 0
        let pin = bit
      else
        let kind = 1
        let pin = bit - 16
      end
      let interval = 1
      let level = -1
      if kind = 0
        meas tran interval trig v(clk) val=$&half rise=1 td=$&window targ v(d$&pin) val=$&half cross=1 td=$&window
        meas tran level find v(dq$&pin) at=$&sample_time
      else
        meas tran interval trig v(clk) val=$&half rise=1 td=$&window targ v(a$&pin) val=$&half cross=1 td=$&window
        meas tran level find v(aq$&pin) at=$&sample_time
      end
      let ratio = level / v(vdd)[0]
      let delay_ns = interval * 1e9
      let held = (pin + cycle) - 2 * floor((pin + cycle) / 2)
      let failed = held * (ratio lt 0.7) + (1 - held) * (ratio gt 0.3)
      if kind = 0
        echo "d $stage $&cycle $&pin $&delay_ns $&held $&ratio" >> samples.txt
        if failed gt 0
          let d_failed = cycle
        end
      else
        echo "a $stage $&cycle $&pin $&delay_ns $&held $&ratio" >> samples.txt
        if failed gt 0
          let a_failed = cycle
        end
      end
      let bit = bit + 1
    end
    let cycle = cycle + 1
  end
end
.endc
.end
