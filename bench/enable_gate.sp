* ------------------------------------------------------------------
* enable_gate.sp  Clock gate aperture by bisection
* ------------------------------------------------------------------
* Included by the deck that bench/enable.tcl writes, after the kit
* header and the cells, with vdd set. Each search prints one line,
* "aperture DIRECTION PS FS LONGEST NOMINAL", for the bench to read.

.param tclk=200n offset_ps=0 offset_fs=0 enstart={vdd} enend=0
.param offset={offset_ps * 1p + offset_fs * 1f}
.csparam rail={vdd}

* ------------------------------------------------------------------
* Gate alone
* ------------------------------------------------------------------
XGATE   CLK    EN   PH1  PH2  VDD  VSS  nonoverlap
CPH1    PH1    VSS  60f
CPH2    PH2    VSS  60f
VSUPPLY VDD    0    {vdd}
VGROUND VSS    0    0

* The master starts in EN's state, so a short high phase is enough.
* The falling CLK edge starts at 8 ns, and the EN edge offset from it.
* Drawn, the flop needs more than 10 ns to settle near its balance
* point at ss_cold, so the flop is judged 30 ns after the edge, well
* inside the half period it has.
VCLOCK  CLKSRC 0    PULSE(0 {vdd} 2n 1n 1n 5n {tclk})
RCLOCK  CLKSRC CLK  200
VENABLE ENSRC  0    PWL(0 {enstart} {8n + offset} {enstart} {9n + offset} {enend})
RENABLE ENSRC  EN   200

.ic V(XGATE.mst)={enstart}

* The balance point moved 0.5 ps from a 20 ps to a 10 ps step and
* 0.08 ps from 10 ps to 5 ps at tt, so the 1 fs of the search is its
* resolution, not its accuracy. A 0.1 ns step locks the balance onto the
* coincidence of the EN and CLK breakpoints.
*
* The stop time lies off the 10 ps grid of the breakpoints. A run whose
* steps land on that grid can end one rounding error short of the stop
* time, and its last sliver of a step then fails to converge.
.option method=gear maxord=2
.tran 1p 39.0037n 0 10p

.control
let half = rail / 2
let direction = 0
while direction lt 2

  * EN falling, then EN rising
  if direction eq 0
    let before = rail
    let after = 0
  else
    let before = 0
    let after = rail
  end
  alterparam enstart = $&before
  alterparam enend = $&after

  * Offsets in fs. Trial 0 is the early end, which the flop must take,
  * and trial 1 the late end, which it must miss.
  let early = -1e6
  let late = 1e6
  let longest = 0
  let nominal = 0
  let trial = 0
  while late - early gt 1
    if trial eq 0
      let offset = early
    else
      if trial eq 1
        let offset = late
      else
        let offset = (early + late) / 2
      end
    end
    let whole = floor(offset / 1000)
    let part = offset - 1000 * whole
    alterparam offset_ps = $&whole
    alterparam offset_fs = $&part
    reset
    run

    meas tran enq_start find V(XGATE.enq) at=7.5n
    meas tran enq_end find V(XGATE.enq) at=39n
    if abs(enq_start - before) gt 0.1 * rail
      echo "error: the flop did not start in EN's state"
      quit 1
    end
    let taken = abs(enq_end - after) lt 0.1 * rail
    let missed = abs(enq_end - before) lt 0.1 * rail
    if taken eq missed
      echo "error: enq undecided 30 ns after the falling CLK edge at offset $&offset fs"
      quit 1
    end
    if trial eq 0
      if missed
        echo "error: the flop missed an EN edge 1 ns before the falling CLK edge"
        quit 1
      end
    end
    if trial eq 1
      if taken
        echo "error: the flop took an EN edge 1 ns after the falling CLK edge"
        quit 1
      end
    end

    * clock to enq, from the CLK pin's mid-swing
    if taken
      meas tran clock_fall when V(CLK)=$&half fall=1
      meas tran enq_cross when V(XGATE.enq)=$&half cross=1
      let delay = enq_cross - clock_fall
      if trial eq 0
        let nominal = delay
      end
      if delay gt longest
        let longest = delay
      end
    end

    if trial gt 1
      if taken
        let early = offset
      else
        let late = offset
      end
    end
    let trial = trial + 1
  end

  let balance = (early + late) / 2
  let whole = floor(balance / 1000)
  let part = balance - 1000 * whole
  let longest_ns = longest * 1e9
  let nominal_ns = nominal * 1e9
  if direction eq 0
    echo "aperture fall $&whole $&part $&longest_ns $&nominal_ns"
  else
    echo "aperture rise $&whole $&part $&longest_ns $&nominal_ns"
  end
  let direction = direction + 1
end
.endc
