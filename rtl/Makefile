BUILD := ../build/rtl
WORK := $(BUILD)/vlnggen
SOURCES := kavra_sequencer.sv kavra_sequencer_cosim.sv
LIBRARY := $(BUILD)/kavra_sequencer.so

.PHONY: all tools clean

all: $(LIBRARY)

tools:
	@command -v verilator >/dev/null 2>&1 || { echo "rtl: verilator not found on PATH, cannot build $(LIBRARY)"; exit 1; }
	@command -v ngspice >/dev/null 2>&1 || { echo "rtl: ngspice not found on PATH, cannot build $(LIBRARY)"; exit 1; }

# vlnggen names its library after the first .v source and has no name for
# .sv sources, so it runs in an empty folder and its one library is renamed.
$(LIBRARY): $(SOURCES) | tools
	rm -rf $(WORK)
	mkdir -p $(WORK)
	cd $(WORK) && ngspice vlnggen -- --top-module kavra_sequencer_cosim $(abspath $(SOURCES)) > vlnggen.log 2>&1
	@so=$$(find $(WORK) -maxdepth 1 -type f -name '*.so'); \
	test "$$(echo "$$so" | grep -c .)" = 1 || { echo "rtl: vlnggen built no library, see $(WORK)/vlnggen.log"; exit 1; }; \
	mv "$$so" $@

clean:
	rm -rf $(BUILD)
