# Calibration logic is above its MOS target

## Cause

The target for ts_cal_logic was about 480 MOS, and the first synthesis came out at 710. The whole IP must stay within 1200 MOS, and every MOS costs simulation time in every whole-circuit run.

Most of the logic is fixed by its function. The 14 flops (two reset synchroniser stages with asynchronous clear, the two-stage c synchroniser, the held copy of c and a 6-bit counter) take 344 MOS. The pulse logic is a 4-input AND with one inverted input for each of the seven outputs, which is 10 MOS a bit in the hd library (nor4b_1, or inv_1 and nor4_1), so 68 MOS. The class outputs take about 30 MOS. That leaves almost nothing for the counter, its clear and the change detection if we want 480.

## Fix

We brought it down to 566 MOS without changing anything at the ports:

| Change | MOS |
|---|---|
| first synthesis | 710 |
| cal_done decoded from the counter, synchronous clear by the synchronised reset, class held in the c copy, ABC area script | 612 |
| kit clock gate (dlclkp_1) stops every register at cal_done, so the counter needs no stop logic and c_held no enable | 596 |
| counter as a 5-bit de Bruijn shift register plus an upper-half flag instead of a binary increment | 580 |
| some shift register bits stored inverted, so each stage takes the clear in one nand2 or nor2 | 576 |
| ABC `&nf` mapper instead of `map -a`, with the odd bits inverted (the best of all 32 choices) | 566 |

A liberty file with the MOS count as cell area gave the same result as the kit's areas, so we did not keep it.

The 480 target is not met. Going lower needs a change of behaviour, for example comparing c_sync with the first synchroniser stage (saves the two c_held flops, 48 MOS), which we do not accept.

## Checks

The RTL and the synthesised cells pass both testbenches (`make logic-bench`, `make logic-reset`, and `make logic-gates` for the cells). The transistor-level deck tests/logic/ts_cal_logic_tran.sp gives cal_done at 346 ns (the 65th rising edge after ref_ok) at tt, ss_cold and ff_cold, with the right class levels and only the expected pulse.

## Later

The calibration step table (class and range2 to a step of selectable size and sign) and the limit of two restarts brought the logic to 690 MOS (`make logic`). doc/notes/digital-restart-limit-hysteresis.md has the figures of the restart limit.
