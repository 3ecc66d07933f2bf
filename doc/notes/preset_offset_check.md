# Preset start ran the offset check without a band slope

The first preset start of the logic (PRESET_LOCK = 1) left calibration out, so the band slopes stayed 0. In the logic testbench, case preset_lock, a ring pushed 40 MHz fast lost the preset lock and the sequencer ran the offset check as after any loss of lock. With a zero slope the check's divider saturates, so the check moved F by its largest correction, and the tile then stayed in retune with cal_done = 0 and every request refused (STATUS 0x0042, no calibration within 250,000 cycles). Before any calibration a failed lock window or a loss of lock now starts the whole calibration instead, and the case passes.
