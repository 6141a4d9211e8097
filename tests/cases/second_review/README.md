# Second review cases

The decks in this folder are schematic-level ngspice benches of wplatch, lcbso_4 and the CVSL stage that lcbso_4 and lcbcvsl_4 share. None of these cells is drawn yet, so each circuit is written from the description in "urlac architecture" (sections "wplatch" and "lcbso_4 and lcbcvsl_4") with the kit's `sg13_hv_nmos` and `sg13_hv_pmos` devices. Each deck checks one case raised against the plan and prints its figures as it runs.

| Deck | Case | Process | VDDH | VDDL | Temperature |
|---|---|---|---|---|---|
| `cvsl_flip_sf_m40.sp` | CVSL stage and latch write ratio | sf | 3.795 V | 1.02 V | -40 °C |
| `cvsl_flip_tt.sp` | CVSL stage and latch write ratio | tt | 3.30 V | 1.20 V | 25 °C |
| `d_fanout_tt.sp` | inv_1 driving one, two and four D pins | tt | 3.30 V | 1.20 V | 25 °C |
| `d_fanout_ss_125.sp` | inv_1 driving one, two and four D pins | ss | 3.00 V | 1.08 V | 125 °C |
| `lcbso_sense_tt.sp` | lcbso_4 output sense | tt | 3.30 V | 1.20 V | 25 °C |

A deck runs one corner, because the kit selects its corner with a `.lib` section that a running deck cannot change. The two decks of a pair differ only in their title, `.lib`, `.temp` and `.param` lines.

## Running the decks

You need ngspice (version 45 was used) and the IHP SG13G2 kit under `/opt/pdk`. Set the kit in the environment, because the machine's default PDK is another kit. Run from a scratch folder that holds a copy of the kit's `.spiceinit`, so that the copy stays out of the repository. Start the commands below in your checkout.

```sh
export PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk OMP_NUM_THREADS=1
cases=$(git rev-parse --show-toplevel)/tests/cases/second_review
mkdir -p /tmp/second_review && cd /tmp/second_review
cp $PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit .
for deck in $cases/*.sp; do ngspice -b $deck; done
```

Each deck takes under 3 s on one core. The transients use a 5 ps print step and a 20 ps maximum step, and the decks use no random numbers, so repeated runs print the same figures. A delay printed as 0 means that the node never crossed half of VDDH.

## CVSL stage and latch write ratio

The CVSL stage has two NMOS gated by CK and CKB and two cross-coupled 0.3/0.6 µm PMOS on VDDH, with 5 fF on each node. It starts in the state that CK low leaves, then CK is high for 10 ns and low for 10 ns, so the stage must flip both ways. The NMOS width is scanned from 1 to 12 µm (L 0.45 µm). At each width the same deck writes a 1 and a 0 into two wplatch schematics whose write, clock and D NMOS have that width, with 0.3/0.6 µm storage PMOS, 1.0/0.45 µm storage NMOS and 5 fF on Q. The clocks are ideal sources, so only each circuit's own ratio is measured. Delays run from CK (or CKB) crossing half of VDDL to the node crossing half of VDDH.

| NMOS width | sf CVSL flip | sf write 1 | sf write 0 | tt CVSL flip | tt write 1 | tt write 0 |
|---|---|---|---|---|---|---|
| 1 µm | fails | fails | fails | 0.671 ns | fails | 1.849 ns |
| 2 µm | 1.973 ns | fails | fails | 0.181 ns | 0.449 ns | 0.725 ns |
| 4 µm | 0.383 ns | 0.995 ns | 1.049 ns | 0.111 ns | 0.252 ns | 0.728 ns |
| 6 µm | 0.251 ns | 0.512 ns | 0.791 ns | 0.095 ns | 0.208 ns | 0.777 ns |
| 8 µm | 0.202 ns | 0.389 ns | 0.750 ns | 0.087 ns | 0.187 ns | 0.825 ns |
| 12 µm | 0.129 ns | 0.247 ns | 0.651 ns | 0.070 ns | 0.150 ns | 0.812 ns |

The CVSL flip takes the same time both ways, and wherever it flips the pulled node ends at 0 V and the other at VDDH. At sf and 1 µm, X stays at 3.312 V with CK high, so the stage keeps its old state (XB floats at -0.117 V after CKB falls). The failed latch writes stop with SB at 3.386 V (1 µm) and 2.855 V (2 µm) for a 1, and with S at 3.298 V and 2.611 V for a 0. At tt, the 1 µm write of a 1 stops with SB at 1.881 V.

The CVSL stage is much easier to flip than the latch, because its far node has no pull-down. Once the pulled node is one PMOS threshold below VDDH, the other PMOS lifts the far node and the stage regenerates. At the cold sf point the 4.0/0.45 µm NMOS flips it in 0.38 ns, and 2 µm is the smallest scanned width that flips.

The latch rows do not reproduce the example in "urlac architecture" (section "wplatch"), in which a 4.0/0.45 µm NMOS against a 0.3/0.6 µm PMOS fails at this point. The deck also prints the level of SB with S held at 0 V, which is 1.561 V at 4 µm against a storage inverter trip point of 1.14 V (1.00 V at tt). That open-loop level matches the architecture's 1.56 V. In the closed loop, the pass NMOS lifts S while D is high, so the write completes. The open-loop check asks for more than 4 µm, while the closed-loop write needs more than 2 µm. The cold write-margin point remains useful, because the latch fails at 2 µm and the CVSL stage at 1 µm.

## inv_1 driving several D pins

One inv_1 (0.75/0.45 µm NMOS, 1.5/0.4 µm PMOS) drives the D pins of one, two and four wplatch schematics with the plan's example sizes: write, clock and D NMOS 4.0/0.45 µm, storage PMOS 0.3/0.6 µm, storage NMOS 1.0/0.45 µm and the output inverter 0.75/0.45 µm and 1.5/0.4 µm, with 5 fF on each Q. CLK is held at VDDL and every latch starts holding 1. The inv_1 input A rises once at 1 ns in 100 ps, so D falls and a 0 is written while the latch is transparent. All times are between crossings of half of VDDH on A, D and Q, and the D-to-Q time starts when D falls through half of VDDH.

| Corner | Latches on D | A to D | D to Q | A to Q | D at 5 ns | S at 50.9 ns | Q at 50.9 ns |
|---|---|---|---|---|---|---|---|
| tt, 25 °C | 1 | 85 ps | 1048 ps | 1133 ps | 0 mV | 0 mV | 0 mV |
| tt, 25 °C | 2 | 140 ps | 2029 ps | 2169 ps | 0 mV | 0 mV | 0 mV |
| tt, 25 °C | 4 | 248 ps | no write | no write | 318 mV | 2419 mV | 3300 mV |
| ss, 125 °C | 1 | 115 ps | 1985 ps | 2100 ps | 0 mV | 0 mV | 0 mV |
| ss, 125 °C | 2 | 191 ps | 10371 ps | 10562 ps | 177 mV | 0 mV | 0 mV |
| ss, 125 °C | 4 | 340 ps | no write | no write | 239 mV | 2294 mV | 3000 mV |

Four latches on one inv_1 never write at either corner. D stops at 318 mV (tt) and 239 mV (ss), where the inv_1 NMOS carries the current of four storage PMOS. With its source raised that far, each pass NMOS no longer overcomes its storage PMOS, and S stays near 2.4 V. Two latches write, but about twice as slow as one at tt and 5.2 times slower at ss, 125 °C. With these sizes, the rule that inv_1 is the weakest driver allowed on D is not enough without a bound on the number of D pins it drives.

## lcbso_4 output sense

The schematic has an input inverter on VDDL (1.0/0.45 µm NMOS, 2.0/0.4 µm PMOS with its body on VDDL), a CVSL stage (4.0/0.45 µm NMOS, 0.3/0.6 µm PMOS) and a split output stage with 50 fF load. The 4.0/0.45 µm output NMOS is gated by the input clock CK, and the 4.0/0.4 µm output PMOS by XB, the CVSL node that is high while CK is high. XB is the only CVSL node that never turns both output devices on. A second output stage (`alt`) with its PMOS gated by X is kept for comparison. CK is low until 2 ns, high until 7 ns and low again.

| Node | CK low (1.9 ns) | CK high (6.9 ns) | CK low again (11.9 ns) |
|---|---|---|---|
| CK | 0 mV | 1200 mV | 0 mV |
| X | 3300 mV | 0 mV | 3300 mV |
| XB | 0 mV | 3300 mV | 0 mV |
| out | 3300 mV | 0 mV | 3300 mV |
| alt | 2096 mV | 3003 mV | 3363 mV |

The output is low while CK is at 1.2 V, so lcbso_4 inverts. The output falls 946 ps after CK rises and rises 657 ps after CK falls. A PMOS gated by X gives no usable clock, because both output devices conduct while CK is high and the output floats while CK is low. The plan calls lcbso_4 a buffer, so its datasheet and the clock polarity of the latches behind it must allow for the inversion.

## Toggle bench with buf_2 in the loop

No deck is needed for this case. A clock pulse toggles wplatch exactly once when it is long enough for the write to pass the point of regeneration and ends before the new D, sent back through the loop, completes a second write. The short bound is set by the write alone, because Q is buffered from the storage nodes and D has settled before the pulse starts. The long bound is the loop delay (CLK to Q plus the feedback) plus the part of a second write that the pulse can start without completing it.

Adding buf_2 cells ahead of the inv_1 that drives D delays the new D by their delay and changes nothing after it arrives. To first order the long bound therefore moves out by exactly the added delay and the short bound stays where it is. If a buf_2 drives D itself, D has a stronger driver than inv_1, and the short bound can only fall. Added delay can therefore only lengthen the longest pulse that toggles once, and any delay larger than the gap between the bounds opens a window that the inv_1 loop lacks. By the figures in "Design review of the urlac plan" (section "2. No clock pulse toggles wplatch with Q-bar fed back"), that gap is 0.3 to 1.0 ns at ss, 125 °C.

Two conditions apply. The clock period must grow by the added delay, or D arrives late for the next pulse and the scan fails for another reason. The window then belongs to the bench's loop, so the toggle rate quoted with it is lower than the inv_1 loop would give and must name the number of buf_2 cells.

## Summary

| Case | Decks | Result |
|---|---|---|
| The CVSL stage shares the latch's ratio failure at 4.0/0.45 µm against 0.3/0.6 µm | `cvsl_flip_sf_m40.sp`, `cvsl_flip_tt.sp` | Does not hold. The stage flips both ways at sf, -40 °C in 0.383 ns and fails in the scan only at 1 µm. |
| One inv_1 cannot write four wplatch latches | `d_fanout_tt.sp`, `d_fanout_ss_125.sp` | Holds. Four latches never write at tt or at ss, 125 °C. |
| lcbso_4 inverts | `lcbso_sense_tt.sp` | Holds. The output is 0 V while CK is at 1.2 V. |
| Added feedback delay only lengthens the longest single-toggle pulse | none | Holds, provided the clock period grows by the same delay. |
