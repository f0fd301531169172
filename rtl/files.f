rtl/prbs_gen.sv
rtl/prbs_check.sv
rtl/gray_fifo.sv
rtl/tx_gearbox.sv
rtl/rx_gearbox.sv
rtl/offset_cal.sv
rtl/sequencer.sv
rtl/registers.sv
rtl/d2d_logic.sv
