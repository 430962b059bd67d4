rtl/fenring_trim_table.sv
rtl/fenring_gray_counter.sv
rtl/fenring_sync.sv
rtl/fenring_reset_sync.sv
rtl/fenring_gray_sampler.sv
rtl/fenring_registers.sv
rtl/fenring_sequencer.sv
rtl/fenring_lock_detect.sv
rtl/fenring_monitor.sv
rtl/fenring_ctrl.sv
