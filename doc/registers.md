# Registers and programming

The logic has one synchronous register port on the buffered reference clock (125 MHz). A write takes effect on the rising reference edge that samples `reg_we_i`, and a read returns the addressed register in the same cycle, through a multiplexer with no register, so the reader samples it on the next rising edge. The channel is written as N = f / 125 MHz in units of 2^-24, so 3.70 GHz is 29.6 × 2^24 = 496607642.

## Register map

| Address | Name | Bits | Access | Reset | Contents |
|---|---|---|---|---|---|
| 0x0 | CONTROL | 0 | read/write | 0 | enable: a rising write starts the cold start, and 0 stops the sequencer |
| | | 1 | read/write | 0 | auto-relock: a loss of lock starts a new band search |
| | | 2 | read/write | 0 | warm: the enable skips calibration and starts from KVCO, OFFSET and GAIN as written |
| 0x1 | CHANNEL | 28:0 | read/write | 496607642 (29.6) | N in units of 2^-24, from 483183821 (28.8) to 507343503 (30.24) |
| 0x2 | HALFSTEP | 23:0 | read/write | 637534 (4.75 MHz) | half a band step in units of 2^-24 of N, the search's offset |
| 0x3 | GAIN | 9:0 | read/write | 580 | DTC gain that LMS starts from at an enable |
| | | 25:16 | read | | DTC gain in use |
| 0x4 | STATUS | 0 | read | 0 | lock |
| | | 1 | read, sticky | 0 | loss of lock since the last clear |
| | | 2 | read | 0 | band failure |
| | | 3 | read | 0 | calibration failure |
| | | 4 | read, sticky | 0 | refused channel write since the last clear |
| | | 5 | read | 0 | lock timeout: the loop did not lock within 2048 cycles of closure |
| 0x5 | LOOP | 5:0 | read | 32 | band in use |
| | | 16:12 | read | 16 | pump code icp, 25 uA a step |
| | | 20:17 | read | 0 | sequencer state (table below) |
| 0x6 | KVCO | 23:0 | read/write | 0 | span between 0.3 and 0.9 V in steps of 0.15625 MHz, one byte a segment (3.60, 3.69 and 3.78 GHz from the low byte) |
| 0x7 | OFFSET | 23:0 | read/write | 0 | race offset, signed, in units of 2^-24 of N for a 32-cycle race, measured within ±4194304 (±2.1 ns); reads sign-extended to 31:0 |

KVCO and OFFSET read the values in use, which a cold start measures, and a write replaces them at once. A write to KVCO marks all three segments as measured. Any write to STATUS clears its two sticky bits. A CHANNEL write outside 28.8 to 30.24 is refused: the register keeps the running channel, the loop is not disturbed, and STATUS bit 4 is set. KVCO in MHz/V is the segment's span × 0.15625 / 0.6.

## Programming sequence

| Step | Action | What the logic does |
|---|---|---|
| 1 | Release reset | The divider is held in restart and the pump in preset at 0.6 V. |
| 2 | Write CHANNEL, and HALFSTEP or GAIN if the defaults do not fit | Nothing moves until the enable. |
| 3 | Write CONTROL = 3 (enable, auto-relock) | Cold start: a band search with 1024-cycle races, loop closure and lock, the race offset with the pump held off, the oscillator gain at 3.60, 3.69 and 3.78 GHz, then a hop to the channel and LMS. It takes about 62000 reference cycles (0.5 ms). |
| 4 | Poll STATUS until lock, or until bit 2 or 3 is set | Lock is 64 cycles in a row with the detector's in-window flag, in which the early flag changes sign at least once every 16 cycles. |
| 5 | Write CHANNEL to hop | Preset in the first state after the write, a band search with 8-cycle races for the first four bits and 64-cycle races for the last two, the pump code and DTC gain scaled to the new N, loop closure. |
| 6 | Write STATUS to clear the sticky bits | |

A warm start skips the 0.5 ms of calibration, for example after standby or when the values of an earlier cold start are known. Reset clears KVCO and OFFSET, so they are written again after it.

| Step | Action | What the logic does |
|---|---|---|
| 1 | Write CONTROL = 0 if the loop runs | The sequencer stops with the pump in preset. |
| 2 | Write CHANNEL, GAIN, KVCO and OFFSET | KVCO and OFFSET take effect at once. GAIN is loaded into LMS at the enable. |
| 3 | Write CONTROL = 7 (enable, auto-relock, warm) | A hop to the channel: the pump code from the written KVCO of the channel's segment scaled by N, a band search with the written race offset, loop closure, then LMS from the written gain. |
| 4 | Poll STATUS as after a cold start | |

A hop's search ends on the band nearest the channel. When the boundary beside that band was decided by an 8-cycle race whose edges ended within the detector's window, that boundary is raced once more for 64 cycles. A search that ends on band 0 or 63 races the window's edge as well.

A CHANNEL write during the cold start's calibration (states 1 to 7) is held, and the hop that ends the calibration goes to the last channel written. Until then the accumulator runs on the sequencer's own target, not on the register. A write during a hop's search is taken when that search ends.

A loop that has not locked 2048 cycles (16.4 us) after closure sets STATUS bit 5 and searches the band once more. If it still does not lock, the sequencer waits in state 3 with the bit set, and the next CHANNEL write or a write of 0 and then 3 to CONTROL starts again. A band failure stops the sequencer with the pump in preset, and auto-relock does not retry. The next valid CHANNEL write starts again, with a cold start if the failure came before calibration ended. A calibration failure leaves the loop running: the pump code is clamped to 1 or 31 when the gain is out of range, and LMS holds the DTC gain at its limit.

| State | Name | State | Name |
|---|---|---|---|
| 0 | idle | 6 | calibration search |
| 1 | preset | 7 | gain measurement |
| 2 | band search | 8 | hop: preset and first race |
| 3 | loop closed, waiting for lock | 9 | running (LMS on) |
| 4 | race offset | 10 | band failure |
| 5 | calibration preset | | |

## Signals to the analog blocks

| Signal | Meaning |
|---|---|
| `restart_o` | High stops the divider and holds the detector. The divider starts again on the first rising reference edge after it falls, and that edge's refd is not paired, so div edge k pairs with reference edge k + 1. High in reset. |
| `band_o[5:0]` | Band code, rising codes add capacitance and lower the frequency. |
| `preset_o`, `vpre_o[1:0]` | Preset drives vctrl and C1 to vpre: 0 for 0.6 V, 1 for 0.3 V, 2 for 0.9 V. |
| `icp_o[4:0]` | Pump current, 25 uA a step, 400 uA at 16. Code 0 holds the pump off. |
| `flag_delay_o[5:0]` | Delay of the detector's early-flag sampler, 32 at mid-range. While the loop is closed it is servoed towards the mean phase error by a quarter code a cycle, in cycles with the in-window flag set, and it is 32 during races. |
| `early_i`, `inwin_i` | Detector flags of the last edge pair: refd before div, and the two edges within the window. |
