* =============================================================================
* sense_amp.sp   StrongARM comparator with NAND set-reset latch
* =============================================================================
* setb falls when inp is above inn at the rising clk edge. Both latch inputs
* return high during reset, so the NAND latch holds the decision until the
* next rising edge.

.subckt sense_amp inp inn clk out outb vdd vss

* tail and input pair
* Fingers of 0.15 um give more current per fF of gate than wide ones in this
* process, so the pair and the tail are built from them.
xtail    tail       clk    vss        vss sg13_lv_nmos w=1.2u  l=0.13u ng=8  $ stays in triode under the pair
xinp     drainp     inp    tail       vss sg13_lv_nmos w=0.9u  l=0.13u ng=6  $ speed at 0.64 V common mode against 1.5 fF load
xinn     drainn     inn    tail       vss sg13_lv_nmos w=0.9u  l=0.13u ng=6  $ matches xinp

* regenerative latch
* The latch and everything hung on setb and resetb is kept at minimum width.
* Wider latch devices regenerate faster but slow the common-mode discharge
* more, which loses at ss, 1.08 V, -40 C. The offset spread that results is
* near 16 to 19 mV sigma, about 2 ps on a ring edge.
xlatnp   setb       resetb drainp     vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, see above
xlatnn   resetb     setb   drainn     vss sg13_lv_nmos w=0.15u l=0.13u  $ matches xlatnp
xlatpp   setb       resetb vdd        vdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum, see above
xlatpn   resetb     setb   vdd        vdd sg13_lv_pmos w=0.15u l=0.13u  $ matches xlatpp

* precharge
xpreset  setb       clk    vdd        vdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum, 4 ns of reset is ample
xprerst  resetb     clk    vdd        vdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum
xpredp   drainp     clk    vdd        vdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum, clears the last decision
xpredn   drainn     clk    vdd        vdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum

* set-reset latch
* The feedback input sits on top of each stack. In the other order the stack
* node kicks the falling input and leaves about 9 mV of hysteresis at ff.
xsetp    latch      setb   vdd        vdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum load on setb
xsetq    latch      latchb vdd        vdd sg13_lv_pmos w=0.15u l=0.13u  $ matches xsetp
xsetn    latch      latchb setstack   vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum load on latchb
xsetm    setstack   setb   vss        vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum load on setb
xrstp    latchb     resetb vdd        vdd sg13_lv_pmos w=0.15u l=0.13u  $ mirror of xsetp
xrstq    latchb     latch  vdd        vdd sg13_lv_pmos w=0.15u l=0.13u  $ mirror of xsetq
xrstn    latchb     latch  resetstack vss sg13_lv_nmos w=0.15u l=0.13u  $ mirror of xsetn
xrstm    resetstack resetb vss        vss sg13_lv_nmos w=0.15u l=0.13u  $ mirror of xsetm

* output buffers
xoutn    out        latchb vss        vss sg13_lv_nmos w=0.3u  l=0.13u  $ drives 5 fF of wire and register
xoutp    out        latchb vdd        vdd sg13_lv_pmos w=0.9u  l=0.13u  $ rising out is the three-gate path
xoutbn   outb       latch  vss        vss sg13_lv_nmos w=0.3u  l=0.13u  $ matches xoutn
xoutbp   outb       latch  vdd        vdd sg13_lv_pmos w=0.9u  l=0.13u  $ matches xoutp

.ends sense_amp
