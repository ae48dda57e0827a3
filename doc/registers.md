# Registers of papyx_ctrl

The control logic is programmed over an APB-style bus clocked by `pclk`. Every register is
32 bits wide and word aligned, and transfers take no wait states (`pready` is tied high). The
bus side keeps the values you write. The logic takes a copy into its own clock (`clk_lo4`) a few
cycles after each accepted write, and the modulator takes the fractional word on the next
divider edges. Two writes should therefore be at least two `clk_lo4` periods apart, which any
`pclk` up to 100 MHz gives.

## Register map

| Address | Name | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | 0 | RW | `enable`: 1 calibrates and closes the loop, 0 turns the core off and drops the calibration |
| | | 1 | 0 | W1 | `recal`: runs the band search and the trim again |
| | | 2 | 0 | W1 | `measure`: with `enable` low, one count of the divider in band BAND at word 120, or PRESET when `preset_override` is set, with the tracking word at 4096 (result in COUNT) |
| | | 3 | 0 | RW | `band_override`: use BAND and skip the band search |
| | | 4 | 0 | RW | `icp_override`: drive `icp` from ICP instead of the trim |
| | | 5 | 0 | RW | `preset_override`: use PRESET as the preset word, at power-up and every wake |
| | | 6 | 1 | RW | `rerun`: a loss of lock runs the band search again |
| | | 7 | 1 | RW | `track`: while locked, the tracking word holds vctl at mid-window |
| 0x04 | FRAC | 15:0 | 0x8000 | RW | fractional word F, N = 16 + F/2^16 |
| 0x08 | FLO | 10:0 | 1460 | RW | f_LO in MHz, 1320 to 1600 |
| 0x0C | BAND | 4:0 | 16 | RW | band override, 0 to 31 |
| 0x10 | ICP | 5:0 | 8 | RW | pump current override, 1 µA a code, 0 to 63 |
| 0x14 | PRESET | 7:0 | 120 | RW | preset word override |
| 0x18 | GAIN | 15:0 | 4582 | RW | target of I_cp·K_vco in µA·GHz/V, 8 fraction bits (4582 is 17.9) |
| 0x1C | DAC_LSB | 11:0 | 1755 | RW | step of the preset DAC in µV |
| 0x20 | STATUS | 0 | 0 | RO | `lock` |
| | | 1 | 0 | W1C | `lol_seen`: a loss of lock, or a failed check after a wake |
| | | 2 | 0 | RO | `cal_valid`: the band, trim and preset word are from a calibration that locked |
| | | 3 | 0 | W1C | `cal_fail`: the target is out of reach, or closing failed twice |
| | | 4 | 0 | W1C | `bad_write`: a write was refused |
| | | 5 | 0 | RO | `busy`: powering up, calibrating or closing |
| | | 6 | 0 | RO | `asleep`: in standby |
| | | 7 | 0 | RO | `lol`, the level of the pin |
| 0x24 | RESULT | 4:0 | 0 | RO | band in use |
| | | 13:8 | 0 | RO | pump code in use |
| | | 23:16 | 0 | RO | preset word (from the trim, the last standby capture, or PRESET) |
| 0x28 | KVCO | 15:0 | 0 | RO | the trim's estimate of K_vco in MHz/V |
| 0x2C | COUNT | 15:0 | 0 | RO | last divider count of the band search, the trim or `measure` |
| 0x30 | RERUNS | 7:0 | 0 | RO | band searches started by a loss of lock or a failed wake, since reset |
| 0x34 | TRACK_PERIOD | 15:0 | 64 | RW | `clk_lo4` cycles from one tracking comparison to the next, 8 to 65535 |
| 0x38 | TRACK | 12:0 | 4096 | RO | tracking word on `track[12:0]` |
| 0x3C | BAND_MAX | 4:0 | 31 | RW | highest band the band search may switch the ring to |

RESULT, KVCO, COUNT and RERUNS read 0 until the logic first publishes them, a few cycles
after `enable` or `measure` is set. TRACK follows the word a few cycles late, so a read while
tracking may be one code behind the pin.

## Refused writes

A write is refused when its value is out of range for the register, and then it changes
nothing but the `bad_write` flag, and `pslverr` is asserted for that transfer. The rules are:

| Register | Refused values |
|---|---|
| CTRL | any bit above bit 7 |
| FRAC | 0 (an integer ratio) and anything above 0xFFFF |
| FLO | below 1320 or above 1600 |
| BAND, BAND_MAX | above 31 |
| ICP | above 63 |
| PRESET | above 255 |
| GAIN, DAC_LSB | 0, or a value wider than the field |
| STATUS | a 1 in any bit other than 1, 3 and 4 |
| TRACK_PERIOD | below 8 or above 0xFFFF |
| RESULT, KVCO, COUNT, RERUNS, TRACK | every write |
| any other address | every write |

A read of an unmapped address returns 0 with `pslverr` asserted and sets no flag.

## Start-up

After reset the core is off. Write FRAC and FLO (and DAC_LSB and GAIN if they differ from
the defaults), then set `enable` together with `rerun` and `track` (0xC1). The logic turns on
the bias and the ring with vctl preset to 0.35 V (word 120) and the tracking word at 4096. It
searches bands 0 to BAND_MAX for a divider count of 2048·N/(N−1) over 2048 `clk_lo4` cycles at
ratio 16, and trims the pump from two counts of 8192 cycles at words 92 and 148. It then presets vctl to the trimmed word and captures it
back through the comparator with the preset switch open. The difference between the two
words is the comparator's offset, which is subtracted from every later standby capture.
Finally the divider is restarted on an IF edge and the loop is closed. `lock` is raised when
the slip count between the IF and the divider has moved by at most one over 64 cycles, after
64 cycles of settling. The whole start-up takes about 80 to 100 µs.

When the target lies outside every band, or the loop fails to lock after closing twice,
`cal_fail` is set, the loop is left open and the core turned off. Write `recal`, or clear and
set `enable`, to try again.

Lower BAND_MAX when the divider cannot count the top bands' frequency at your corner. The
search then takes every band above BAND_MAX as too fast without switching the ring to it, and
a target that only those bands reach gives `cal_fail`. The BAND override is not limited.

## Tracking

The ring has a second, slow tuning input driven by the 13-bit word `track[12:0]` through its
own DAC. A higher word gives a higher frequency. The word is 4096 from reset and is set back to
4096 before every band search, so the search, the trim and `measure` always see the ring at
the middle of its tracking range.

While `lock` is high and `track` is set, the preset DAC is held at word 120 (0.35 V at
1.755 mV a code, the same word the band search presets) with the preset switch open. Every
TRACK_PERIOD `clk_lo4` cycles the comparator is clocked once. When vctl is above the DAC's
level the word steps up by one, so the ring speeds up and the loop pulls vctl down. When vctl
is below it steps down. The word saturates at 0 and 8191 and never wraps. Nothing else moves
it, so it is kept through standby, a loss of lock until the next band search, and a cleared
`track` bit. While `track` is clear the DAC is held at the preset word as before.

The comparator decides four `clk_lo4` cycles after its clock, through a two-flop
synchroniser, because with tracking active vctl sits on the DAC's level and the latch can take
long to resolve.

TRACK_PERIOD sets the tracking speed. The default of 64 gives one step every 160 ns at f_LO
1.60 GHz and every 194 ns at 1.32 GHz. With a step of 0.3 to 0.5 MHz of the ring this slews
1.5 to 3.1 MHz/µs, above the 1.1 MHz/µs of a 125 °C ramp in 1 ms at 6.2 GHz, even at the
smallest step and the slowest `clk_lo4`. At the fastest slew, moving the ring across the
130 mV drift budget (about 260 MHz at 2 GHz/V) takes at least 84 µs, which is more than 160
times the loop's settling time of about 0.5 µs, so the loop sees each step as a slow ramp.
A larger TRACK_PERIOD slows the path further but must keep the step rate above the
temperature ramp, which for a 0.3 MHz step means a period of at most 0.27 µs.

Steady tracking holds vctl within one step (about 0.2 mV) of the comparator's threshold, so
vctl settles at the DAC's level for word 120 plus the comparator's offset. The word is fixed
and is not corrected for the DAC's own spread, so by the DAC's figures in the datasheet the
centre is 0.351 V at tt, 0.333 V at ss and 0.369 V at ff.

## Standby

The `standby` pin is asynchronous. When it is raised while the loop is locked, `lock` falls
within three `clk_lo4` cycles. The logic then captures vctl into the preset word with eight
comparator steps, turns off the pump, stops and gates the divider, and turns off the ring,
bias, mixer, DAC and output buffer.
Every counter and state machine stops, except the sequencer and the configuration handshake,
which keep `clk_lo4`.

The tracking word stops with the loop and drives the ring unchanged at the wake. A standby
raised in the middle of a tracking comparison abandons it before the capture starts, so the
capture always has the comparator to itself.

On release the logic turns on the bias and DAC at the saved word, turns on the ring, restarts
the divider on an IF edge and closes the loop. The same slip check, 64 PFD cycles of settling
and 64 of checking after the wake's own timers, then raises `lock` 629 ns after the release at
f_LO 1.32 GHz, 572 ns at 1.46 GHz and 520 ns at 1.60 GHz (bench `rtl`, case standby and wake).
If the check fails, `lol` is raised and one band search is run. A
standby raised during calibration leaves `cal_valid` clear, so the next wake calibrates
from the start.

## Loss of lock

The detector counts IF edges and divider edges, each in its own clock, and samples the divider
count on the IF falling edge. In lock the divider edges lie close to the IF rising edges, so
the difference of the two counts stays constant, and each edge gained or lost moves it by
exactly one. The detector is frozen from standby entry, and for two windows of 256 `clk_lo4`
cycles after each lock. After that, any change of the count raises `lol` and `lol_seen` and
starts exactly one band search. A change of FRAC suspends the detector for one window. `lol`
falls when the loop locks again, while `lol_seen` stays until you write 1 to it.
