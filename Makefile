# rageta

# The machine's default kit is another one, so both are set here.
export PDK_ROOT := /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

BUILD ?= build
CELL_LIST ?= bench/ci_cells.toml
CORNERS ?= typ,typ_stress
LIBRARY ?= rageta
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
CMAKE_DIR ?= $(BUILD)/cmake
RAGETA := $(CMAKE_DIR)/rageta

# CELLS=a,b names cells directly and overrides CELL_LIST
ifdef CELLS
CELL_LIST := $(BUILD)/cells.toml
endif

SAMPLE_CELLS ?= sg13g2_dfrbp_1,sg13g2_dfrbp_2,sg13g2_dlhq_1,sg13g2_dllrq_1,sg13g2_sdfbbp_1
SAMPLE_CORNERS ?= typ,typ_stress

.PHONY: samples samples-ci all rageta lib test map-check signoff clean-cache fault-tree idvg check-lib cap-check path-check constraint-check \
	manifest-check print-sample-cells print-sample-corners three-state-check three-state-case \
	model unseen-check check-model

all: lib

$(CMAKE_DIR)/Makefile: CMakeLists.txt
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=RelWithDebInfo

rageta: $(CMAKE_DIR)/Makefile
	cmake --build $(CMAKE_DIR) -j $(JOBS) --target rageta

$(BUILD)/cells.toml: FORCE
	@mkdir -p $(BUILD)
	@printf 'cells = [%s]\n' "$$(echo '$(CELLS)' | sed 's/[^,][^,]*/"&"/g; s/,/, /g')" > $@.tmp && mv $@.tmp $@

FORCE:

# Characterise each corner, write one file a cell, then merge header and cells.
# A corner KIT_PROFILE is kit corner KIT aged under profiles/PROFILE.toml.
lib: rageta $(if $(CELLS),$(BUILD)/cells.toml)
	@set -e; for corner in $$(echo $(CORNERS) | tr ',' ' '); do \
	  kit=$${corner%%_*}; profile=""; \
	  if [ "$$kit" != "$$corner" ]; then profile="--profile profiles/$${corner#*_}.toml"; fi; \
	  $(RAGETA) bench --cells $(CELL_LIST) --corner $$kit $$profile --build $(BUILD); \
	  $(RAGETA) liberty --cells $(CELL_LIST) --corner $$kit $$profile --build $(BUILD) --library $(LIBRARY); \
	  out=$(BUILD)/lib/$$corner/$(LIBRARY)_$$corner.lib; \
	  { cat $(BUILD)/lib/$$corner/header.lib; \
	    for cell in $$($(RAGETA) cells --cells $(CELL_LIST) --names); do cat $(BUILD)/lib/$$corner/cells/$$cell.lib; done; \
	    echo "}"; } > $$out.tmp && mv $$out.tmp $$out; \
	  echo "lib: $$out"; \
	done

# Cells built outside CI go under samples/CORNER as one library each, with the
# netlists that signoff simulates. The cell files of the CI sample are copied
# under samples/ci/CORNER, where signoff holds them to what CI rebuilds.
samples: rageta
	$(MAKE) lib CELLS=$(SAMPLE_CELLS) CORNERS=$(SAMPLE_CORNERS) BUILD=$(BUILD)/samples CMAKE_DIR=$(abspath $(CMAKE_DIR)) LIBRARY=rageta_samples
	@set -e; for corner in $$(echo $(SAMPLE_CORNERS) | tr ',' ' '); do \
	  mkdir -p samples/$$corner/netlist; \
	  cp $(BUILD)/samples/lib/$$corner/rageta_samples_$$corner.lib samples/$$corner/; \
	  for cell in $$(echo $(SAMPLE_CELLS) | tr ',' ' '); do \
	    cp $(BUILD)/samples/lib/$$corner/netlist/$$cell.sp samples/$$corner/netlist/; \
	  done; \
	  echo "samples: samples/$$corner/rageta_samples_$$corner.lib"; \
	done
	@{ cat bench/manifest_header.txt; \
	  for corner in $$(echo $(SAMPLE_CORNERS) | tr ',' ' '); do \
	    cat $(BUILD)/samples/bench/$$corner/manifest.txt; \
	    echo "library $$corner rageta_samples_$$corner.lib $$(sha256sum < samples/$$corner/rageta_samples_$$corner.lib | cut -d' ' -f1)"; \
	  done; \
	} > samples/manifest.txt.tmp && mv samples/manifest.txt.tmp samples/manifest.txt
	@echo "samples: samples/manifest.txt, $$(grep -c '^job ' samples/manifest.txt) jobs"
	@status=0; $(MAKE) cap-check CELLS=$(SAMPLE_CELLS) CORNERS=$(SAMPLE_CORNERS) BUILD=$(BUILD)/samples \
	  CMAKE_DIR=$(abspath $(CMAKE_DIR)) || status=$$?; \
	for corner in $$(echo $(SAMPLE_CORNERS) | tr ',' ' '); do \
	  cp $(BUILD)/samples/report/$$corner/capacitance.md samples/$$corner/; \
	  echo "samples: samples/$$corner/capacitance.md"; \
	done; exit $$status

# Plan the samples' jobs again with the code just built, without ngspice, and
# hold them and the committed netlists to samples/manifest.txt
$(BUILD)/sample_cells.toml: FORCE
	@mkdir -p $(BUILD)
	@printf 'cells = [%s]\n' "$$(echo '$(SAMPLE_CELLS)' | sed 's/[^,][^,]*/"&"/g; s/,/, /g')" > $@.tmp && mv $@.tmp $@

manifest-check: rageta $(BUILD)/sample_cells.toml
	$(RAGETA) manifest-check --cells $(BUILD)/sample_cells.toml --corners $(SAMPLE_CORNERS) --manifest samples/manifest.txt \
	  --samples samples --build $(BUILD)

print-sample-cells:
	@echo $(SAMPLE_CELLS)

print-sample-corners:
	@echo $(SAMPLE_CORNERS)

samples-ci: rageta $(if $(CELLS),$(BUILD)/cells.toml)
	@set -e; for corner in $$(echo $(CORNERS) | tr ',' ' '); do \
	  mkdir -p samples/ci/$$corner; rm -f samples/ci/$$corner/*.lib; \
	  for cell in $$($(RAGETA) cells --cells $(CELL_LIST) --names); do \
	    cp $(BUILD)/lib/$$corner/cells/$$cell.lib samples/ci/$$corner/; \
	  done; \
	  echo "samples-ci: samples/ci/$$corner"; \
	done

test: $(CMAKE_DIR)/Makefile
	cmake --build $(CMAKE_DIR) -j $(JOBS)
	cd $(CMAKE_DIR) && ctest --output-on-failure -j $(JOBS)

map-check: rageta
	@set -e; for corner in $$(echo $(CORNERS) | tr ',' ' '); do \
	  tcl/map_check.sh $(BUILD)/lib/$$corner/rageta_$$corner.lib tests/cases/map/c17.v $(BUILD)/map/$$corner/c17; \
	  tcl/map_check.sh $(BUILD)/lib/$$corner/rageta_$$corner.lib tests/cases/map/s27.v $(BUILD)/map/$$corner/s27 \
	    samples/$$corner/rageta_samples_$$corner.lib; \
	done

signoff:
	signoff run signoff/rageta.toml

clean-cache:
	rm -rf $(BUILD)/cache $(BUILD)/bench

# Planted faults configure a fresh tree inside signoff's copy, so that CMake
# never points back at the original sources, and ccache keeps the build short.
# ccache leaves the working folder out of its hash, so the copy's debug
# information may name the original's build folder.
FAULT_TARGETS ?= idvg_tests
fault-tree:
	CCACHE_BASEDIR=$(CURDIR) CCACHE_NOHASHDIR=true cmake -S . -B $(BUILD)/fault -DCMAKE_BUILD_TYPE=RelWithDebInfo
	CCACHE_BASEDIR=$(CURDIR) CCACHE_NOHASHDIR=true cmake --build $(BUILD)/fault -j $(JOBS) --target $(FAULT_TARGETS)

TREE ?= $(CMAKE_DIR)
idvg:
	$(TREE)/idvg_tests --reporter console

# Checks on the written corners: ageing report, zero lifetime, aged growth
check-lib: rageta
	cmake --build $(CMAKE_DIR) -j $(JOBS) --target lib_tests
	$(RAGETA) ageing-report --cells $(CELL_LIST) --corner typ --profile profiles/stress.toml --build $(BUILD)
	$(RAGETA) bench --cells $(CELL_LIST) --corner typ --profile profiles/zero_lifetime.toml --build $(BUILD)
	RAGETA_BUILD=$(abspath $(BUILD)) RAGETA_EXE=$(abspath $(RAGETA)) $(CMAKE_DIR)/lib_tests --reporter console

# Compact ageing model of the cells at MODEL_CORNER under MODEL_PROFILE: the
# shift fit, the sensitivity bench and the coefficients of every arc, written
# to build/model/CORNER_PROFILE. The fresh corner must be benched first.
MODEL_CORNER ?= typ
MODEL_PROFILE ?= stress
model: rageta $(if $(CELLS),$(BUILD)/cells.toml)
	$(RAGETA) model --cells $(CELL_LIST) --corner $(MODEL_CORNER) --profile profiles/$(MODEL_PROFILE).toml --build $(BUILD)

# The model against ngspice at the points of bench/sweeps.toml that the fit never sees
unseen-check: rageta $(if $(CELLS),$(BUILD)/cells.toml)
	$(RAGETA) unseen-check --cells $(CELL_LIST) --corner $(MODEL_CORNER) --profile profiles/$(MODEL_PROFILE).toml \
	  --build $(BUILD)

# Hand checks of one sensitivity and one unseen prediction, read from the
# files that make model and make unseen-check wrote
check-model: rageta
	cmake --build $(CMAKE_DIR) -j $(JOBS) --target model_tests
	RAGETA_BUILD=$(abspath $(BUILD)) RAGETA_PROFILE=$(MODEL_PROFILE) RAGETA_CORNER=$(MODEL_CORNER) \
	  $(CMAKE_DIR)/model_tests --reporter console

# Capacitance check of every input pin at each corner. Every corner is run
# before the target fails, so that each prints its pins.
cap-check: rageta
	@status=0; for corner in $$(echo $(CORNERS) | tr ',' ' '); do \
	  kit=$${corner%%_*}; profile=""; \
	  if [ "$$kit" != "$$corner" ]; then profile="--profile profiles/$${corner#*_}.toml"; fi; \
	  $(RAGETA) capacitance-check --cells $(CELL_LIST) --corner $$kit $$profile --build $(BUILD) || status=1; \
	done; exit $$status

# Own check of the committed samples' tables that signoff does not simulate
# (non_seq_setup, non_seq_hold), ngspice at one grid point of each, at each
# corner. Every corner is run before the target fails.
constraint-check: rageta
	@status=0; for corner in $$(echo $(SAMPLE_CORNERS) | tr ',' ' '); do \
	  kit=$${corner%%_*}; profile=""; \
	  if [ "$$kit" != "$$corner" ]; then profile="--profile profiles/$${corner#*_}.toml"; fi; \
	  $(RAGETA) constraint-check --lib samples/$$corner/rageta_samples_$$corner.lib --netlists samples/$$corner/netlist \
	    --corner $$kit $$profile --build $(BUILD) || status=1; \
	done; exit $$status

# Own check of the three_state_disable tables of the written corners, which
# signoff does not simulate, ngspice at one grid point and one point between
# grid points. Every corner is run before the target fails.
three-state-check: rageta
	@status=0; for corner in $$(echo $(CORNERS) | tr ',' ' '); do \
	  kit=$${corner%%_*}; profile=""; \
	  if [ "$$kit" != "$$corner" ]; then profile="--profile profiles/$${corner#*_}.toml"; fi; \
	  $(RAGETA) three-state-check --lib $(BUILD)/lib/$$corner/$(LIBRARY)_$$corner.lib --netlists $(BUILD)/lib/$$corner/netlist \
	    --corner $$kit $$profile --build $(BUILD) || status=1; \
	done; exit $$status

# The test case of the three-state check: the typ header and sg13g2_ebufn_2
# as make lib wrote them, with the netlist
THREE_STATE_CASE := tests/cases/three_state
three-state-case:
	@mkdir -p $(THREE_STATE_CASE)
	@{ echo "/* Generated by make three-state-case from $(BUILD)/lib/typ (make lib at typ); rerun it rather than editing. */"; \
	  cat $(BUILD)/lib/typ/header.lib $(BUILD)/lib/typ/cells/sg13g2_ebufn_2.lib; echo "}"; \
	} > $(THREE_STATE_CASE)/rageta_ebufn_2_typ.lib.tmp && mv $(THREE_STATE_CASE)/rageta_ebufn_2_typ.lib.tmp $(THREE_STATE_CASE)/rageta_ebufn_2_typ.lib
	@{ echo "* Generated by make three-state-case from $(BUILD)/lib/typ/netlist; rerun it rather than editing."; \
	  cat $(BUILD)/lib/typ/netlist/sg13g2_ebufn_2.sp; } > $(THREE_STATE_CASE)/sg13g2_ebufn_2.sp
	@echo "three-state-case: $(THREE_STATE_CASE)"

# Timed path check of the designs in tests/cases/paths at each corner, OpenSTA
# on the written library against ngspice. Every corner is run before the
# target fails, so that each prints its paths.
path-check: rageta
	@status=0; for corner in $$(echo $(CORNERS) | tr ',' ' '); do \
	  kit=$${corner%%_*}; profile=""; \
	  if [ "$$kit" != "$$corner" ]; then profile="--profile profiles/$${corner#*_}.toml"; fi; \
	  $(RAGETA) path-check --corner $$kit $$profile --build $(BUILD) || status=1; \
	done; exit $$status
