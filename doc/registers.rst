Registers
=========

d2d_logic has one APB register block on the 500 MHz core clock. Addresses are byte addresses
(paddr is 12 bits) and every register is one 32-bit word. Accesses take no wait states (pready is
always high). A read or write of an address that holds no register answers with pslverr and reads
zero. Bits not listed read zero and ignore writes.

The sequencer starts on its own after reset with the reset values below, so a bench that only
shortens the hold writes HOLD_CYCLES in the first microseconds. Every time and time-out is counted
in core cycles of 2 ns and is read live, so a value written below the count already reached ends
the state in the next cycle. The times and time-outs are 16 bits wide (up to 131 us) and
BURST_PERIOD is 20 bits (up to 2.1 ms). The sequencer's timers have the same widths, and the upper
bits of a write are ignored.

Register map
------------

.. list-table::
   :header-rows: 1
   :widths: 12 18 8 14 48

   * - Offset
     - Name
     - Access
     - Reset
     - Contents
   * - 0x000
     - CONTROL
     - RW
     - 0x0000_0100
     - Control bits, below
   * - 0x004
     - STATUS
     - RO
     - 0x0000_8800
     - Sequencer states and link status, below
   * - 0x008
     - EVENTS
     - W1C
     - 0
     - Sticky time-out and event flags, below
   * - 0x00C
     - FLAGS
     - RO
     - 0
     - Bit k is channel k's no_converge, bits 0 to LANES - 1 for the data lanes and bit LANES for
       the clock replica
   * - 0x010
     - HOLD_CYCLES
     - RW
     - 24000
     - [15:0] mid-level hold with the forwarded clock stopped, 48 us
   * - 0x014
     - ALIGN_CYCLES
     - RW
     - 2048
     - [15:0] alignment words sent after the hold
   * - 0x018
     - TRAIN_CYCLES
     - RW
     - 16384
     - [15:0] PRBS words of the first training burst
   * - 0x01C
     - BURST_LENGTH
     - RW
     - 8192
     - [15:0] PRBS words of a retraining burst
   * - 0x020
     - BURST_PERIOD
     - RW
     - 500000
     - [19:0] cycles from the start of one retraining burst to the start of the next, 1 ms
   * - 0x030
     - QUIET_TIMEOUT
     - RW
     - 50000
     - [15:0] wait for 1 us of quiet forwarded clock before calibration
   * - 0x034
     - CAL_TIMEOUT
     - RW
     - 20000
     - [15:0] wait for every channel's search to finish
   * - 0x038
     - CLOCK_TIMEOUT
     - RW
     - 50000
     - [15:0] wait for the forwarded clock after calibration
   * - 0x03C
     - ALIGN_TIMEOUT
     - RW
     - 2048
     - [15:0] wait for every lane to find the alignment word
   * - 0x040
     - TRAIN_TIMEOUT
     - RW
     - 40000
     - [15:0] wait for a clean training burst and its end marker
   * - 0x044
     - BURST_TIMEOUT
     - RW
     - 16384
     - [15:0] wait for the end marker of a retraining burst and for the guard words
   * - 0x100 + 4k
     - CODES[k]
     - RO
     - offset_cal's
     - Channel k's codes and search status, k = 0 to LANES (LANES is the clock replica), below
   * - 0x200 + 4l
     - ERRORS[l]
     - RO
     - 0
     - [15:0] lane l's PRBS error bits inside bursts, saturating, cleared by CONTROL.clear_errors
   * - 0x300 + 4l
     - LANE_STATUS[l]
     - RO
     - 0
     - Lane l's alignment and checker, below

STATUS resets with the transmitter in the hold and clock_present high, because its synchroniser
assumes a running clock until it has seen the input. CODES resets to offset_cal's own reset codes.

Fields
------

.. list-table::
   :header-rows: 1
   :widths: 18 10 18 54

   * - Register
     - Bits
     - Field
     - Meaning
   * - CONTROL
     - 0
     - start
     - Write 1 to restart the bring-up from the hold (both state machines, a new calibration)
   * -
     - 1
     - retrain
     - Write 1 to send one retraining burst as soon as the transmitter is in mission
   * -
     - 2
     - clear_errors
     - Write 1 to clear every ERRORS register
   * -
     - 8
     - burst_enable
     - Periodic retraining bursts
   * -
     - 9
     - prbs7
     - Bursts and checkers use PRBS7 instead of PRBS31 (both dies must agree)
   * -
     - 10
     - keep_codes
     - The next bring-up skips the offset search and keeps every channel's present codes
   * - STATUS
     - 3:0
     - tx_state
     - 0 hold, 1 alignment words, 2 and 3 start marker, 4 PRBS, 5 and 6 end marker, 7 guard,
       8 mission
   * -
     - 7:4
     - rx_state
     - 0 quiet, 1 calibration, 2 clock wait, 3 alignment, 4 training wait, 5 training burst,
       6 guard, 7 mission, 8 retraining burst, 9 fault
   * -
     - 8
     - cal_done
     - Every channel finished its search
   * -
     - 9
     - link_up
     - Mission in both directions of this die
   * -
     - 10
     - fault
     - A fault event (EVENTS bits 0 to 5 or 8) or a no_converge flag
   * -
     - 11
     - clock_present
     - clock_present after its synchroniser
   * -
     - 12
     - clock_enable
     - The receive clock path is enabled
   * -
     - 13
     - aligned
     - Every lane found the alignment word
   * -
     - 14
     - locked
     - Every lane's PRBS checker is locked
   * -
     - 15, 16
     - tx_hold, tx_clock_run
     - The transmitter's outputs
   * -
     - 17
     - track
     - offset_cal tracks (inside a burst, between its markers)
   * - EVENTS
     - 0 to 5
     - quiet, cal, clock, align, train, burst time-out
     - The receive state of that name timed out, and the receiver is parked in its fault state
       until CONTROL.start
   * -
     - 8
     - clock_in_cal
     - The forwarded clock appeared during calibration, so the codes may be wrong
   * -
     - 9
     - clock_lost
     - The forwarded clock stopped after it had been seen, and both state machines restarted
   * -
     - 10
     - fifo_overflow
     - The receive FIFO overwrote a word that had not been read
   * - CODES[k]
     - 2:0
     - coarse
     -
   * -
     - 13:8
     - fine
     -
   * -
     - 16, 17, 18
     - busy, done, no_converge
     - offset_cal's outputs for the channel
   * - LANE_STATUS[l]
     - 4:0
     - offset
     - Bit offset of the aligned word in the receive gearbox
   * -
     - 8
     - aligned
     -
   * -
     - 9
     - locked
     -

Link sequence
-------------

After reset the transmitter holds mid-level with its forwarded clock stopped for HOLD_CYCLES. It
then sends the alignment word 0x0000FFFF for ALIGN_CYCLES, a first training burst of TRAIN_CYCLES
PRBS words, and enters mission, in which it takes tx_payload whenever tx_ready is high. Every
BURST_PERIOD, or on CONTROL.retrain, it sends a retraining burst of BURST_LENGTH PRBS words. Each
burst is framed in every lane by the start marker pair (0x7E81A55A, 0x817E5AA5) and the end marker
pair (0x7E815AA5, 0x817EA55A), and 8 further PRBS words follow the end marker before payload
resumes. The core must not send the start marker pair as payload, because the receiver would take
it for a burst.

The receiver keeps the clock replica's coarse code at 7 while it waits for clock_present to stay
low for 500 cycles (1 us), then starts all LANES + 1 searches on the same cycle. After cal_done it
raises clock_enable and waits for the clock. Each lane then slips one bit at a time until its
aligned word is 0x0000FFFF, and after each slip it skips four words, which covers the two cycles
before the slip shows in the aligned word. The receiver enters mission at the end marker of a
burst in which every checker locked and no error was counted. Inside later bursts offset_cal's
track is high, and a data channel's track_valid is high while its checker is locked on a word that
is not all zero. The clock replica's track_valid is the AND of the data channels'.

Tracking
--------

While track is high, each channel's offset_cal votes once a window (1088 core cycles, 2.176 us) on
the 1024 comparator samples it counts: up when fewer than half say the code is too high, down when
more than half do, and a tie on exactly half. The votes are taken in pairs that do not overlap, so
the first and second windows of a burst form one pair, the third and fourth the next, and so on.
Two up votes raise the fine code by one LSB, two down votes lower it by one LSB, and any other pair,
one with a tie included, leaves it alone. The code can therefore move at most once every two windows (4.352 us), which halves the
tracking loop's corner against a step on every window. Two agreeing votes counted on a sliding pair
would not do this, because a steady offset makes nearly every vote agree with the one before, so the
code would still move on almost every window.

Pairing starts afresh each time track rises, so a vote never pairs with one from an earlier burst,
taken a burst period (1 ms at the reset value) before under another offset. For the same reason a
window in which track_valid went low casts no vote and drops a vote waiting for its partner. The
part of a window left when a burst ends is thrown away, as is an unpaired vote. For example, votes
up, up, down, up, up in one burst raise the code by one LSB: the pairs are (up, up) and (down, up),
and the fifth vote is dropped at the end of the burst. A retraining burst of 8192 words holds at
most 7 whole windows, so it moves a code by 3 LSB at most. A burst that does not hold two whole
windows after its checkers lock (2176 words and the lock) never moves a code.

Restart on kept codes
---------------------

A link whose codes are still good, for example after a restart that changed no supply or
temperature, can come up without a new search. With CONTROL.keep_codes set, the receiver goes from
the quiet wait straight to the clock wait, starts no search and leaves every channel on the codes it
holds. The search is what the hold covers, so the hold can then be cut to a little more than the
1 us quiet wait (HOLD_CYCLES of 1000 is enough). A restart on kept codes is written as one CONTROL
word with start, keep_codes and the present burst_enable and prbs7 bits (0x501 with the reset
values). The bit is read when the quiet wait ends, so after a reset it must be written within the
first microsecond, as HOLD_CYCLES is. Each die reads its own bit, so a far die that restarts because
our clock stopped runs a search unless its keep_codes is set too.

cal_done and the CODES done bits keep the state of the last search. After a reset with keep_codes
the channels stay on offset_cal's reset codes, cal_done stays low, and no channel tracks inside
bursts, because tracking follows a finished search.
