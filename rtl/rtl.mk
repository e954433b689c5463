RTL_BUILD := build/rtl
RTL_SOURCES := rtl/olatap_seq.sv rtl/olatap_seq_cosim.sv

.PHONY: rtl rtl-clean

rtl: $(RTL_BUILD)/olatap_seq_cosim.so

# vlnggen names its library after the first argument ending in .v and
# builds in the working directory, so the wrapper is copied in as a .v file.
$(RTL_BUILD)/olatap_seq_cosim.so: $(RTL_SOURCES)
	rm -rf $(RTL_BUILD)
	mkdir -p $(RTL_BUILD)
	cp rtl/olatap_seq_cosim.sv $(RTL_BUILD)/olatap_seq_cosim.v
	cp rtl/olatap_seq.sv $(RTL_BUILD)/olatap_seq.sv
	cd $(RTL_BUILD) && ngspice vlnggen olatap_seq_cosim.v olatap_seq.sv > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f $@ || (cat $(RTL_BUILD)/vlnggen.log; false)

rtl-clean:
	rm -rf $(RTL_BUILD)
