// Logic sources, each module after the ones it holds
rtl/seq.sv
rtl/autorange.sv
rtl/decim.sv
rtl/ratio_logic.sv
