model/fairtap_model_pkg.sv
model/fairtap_line.sv
model/fairtap_detector.sv
model/fairtap_pump.sv
model/fairtap_combiner.sv
model/fairtap_clkdiv.sv
model/fairtap_tapsamp.sv
model/fairtap_vwin.sv
model/fairtap_model.sv
model/fairtap_reference.sv
model/fairtap_monitor.sv
model/fairtap_harness.sv
rtl/fairtap_ctrl.sv
