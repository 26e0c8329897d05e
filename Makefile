# kaspuftiles build

PDK_ROOT ?= /opt/pdk
# The library is drawn for one kit only, and the kit's .spiceinit reads PDK
override PDK := ihp-sg13g2
export PDK_ROOT PDK

CELLS = puf_pair puf_bitcell puf_column puf_rowdriver puf_tap puf_guard
BLOCKS = puf_array8x8
CHECKED = puf_pair puf_array8x8
GDS = $(CELLS:%=build/gds/%.gds) $(BLOCKS:%=build/gds/%.gds)
RECORDS = $(CELLS:%=build/layout/%.record) $(BLOCKS:%=build/layout/%.record)
NETLISTS = $(BLOCKS:%=build/spice/%.spice)

MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)

# Sources of every Magic run of the build
DRAWING = layout/build.tcl layout/draw.tcl layout/rules.tcl layout/symmetry.tcl layout/record.tcl $(MAGICRC)

# Leaves that a leaf places, drawn ahead of it in its own run
PLACES_puf_bitcell = puf_pair

# Leaf schematics that the tiler reads for the block netlist
# The block's own committed netlist is left out, because `make schematic` writes it.
SCHEMATICS = $(filter-out $(BLOCKS:%=schematic/%.spice),$(wildcard schematic/*.spice))

.PHONY: all test check-layout schematic clean

all: $(GDS) $(RECORDS) $(NETLISTS)

# Fail unless every listed output exists and is not empty
# Magic exits 0 after a Tcl error in its start script, so the files are the verdict.
define check_outputs
@for file in $(1); do \
  test -s $$file || { echo "make: layout/build.tcl did not write $$file" >&2; exit 1; }; \
done
endef

# Draw one leaf, after the leaves it places, and write only its own GDS and record
# Every run saves its .mag files in a folder of its own, so that parallel runs never share one.
build/gds/%.gds build/layout/%.record: layout/%.tcl $(DRAWING)
	@mkdir -p build/gds build/layout
	@rm -rf build/gds/$*.gds build/layout/$*.record build/mag/$*
	KP_CELLS="$(strip $(PLACES_$*) $*)" KP_BLOCKS= KP_WRITE=$* KP_MAG=build/mag/$* $(MAGIC) layout/build.tcl </dev/null
	$(call check_outputs,build/gds/$*.gds build/layout/$*.record)

build/gds/puf_bitcell.gds build/layout/puf_bitcell.record: $(PLACES_puf_bitcell:%=layout/%.tcl)

# Draw every leaf in memory and tile the block, writing only the block's own files
# The leaves' GDS files are left alone, so their times stay those of their own runs.
build/gds/puf_array8x8.gds build/layout/puf_array8x8.record build/spice/puf_array8x8.spice &: \
		layout/puf_array8x8.plan layout/tiler.tcl $(CELLS:%=layout/%.tcl) $(SCHEMATICS) $(DRAWING)
	@mkdir -p build/gds build/layout build/spice
	@rm -rf build/gds/puf_array8x8.gds build/layout/puf_array8x8.record build/spice/puf_array8x8.spice build/mag/puf_array8x8
	KP_CELLS="$(CELLS)" KP_BLOCKS=puf_array8x8 KP_WRITE=puf_array8x8 KP_MAG=build/mag/puf_array8x8 $(MAGIC) layout/build.tcl </dev/null
	$(call check_outputs,build/gds/puf_array8x8.gds build/layout/puf_array8x8.record build/spice/puf_array8x8.spice)

# Copy the tiler's netlists over the committed ones
schematic: $(NETLISTS)
	cp $(NETLISTS) schematic/

# Check the guard ring and the dummies of every checked layout
check-layout: $(GDS) $(RECORDS)
	@status=0; \
	for cell in $(CHECKED); do \
	  KP_CHECK_CELL=$$cell $(MAGIC) layout/check_layout.tcl </dev/null >build/check-$$cell.log 2>&1; \
	  code=$$?; \
	  grep '^check-layout: ' build/check-$$cell.log || echo "check-layout: FAIL $$cell: no verdict, see build/check-$$cell.log"; \
	  if [ $$code -ne 0 ] || ! grep -q '^check-layout: pass ' build/check-$$cell.log; then status=1; fi; \
	done; \
	exit $$status

# Run the tests, the layout check, the sign-off and the readers of its responses, and fail if any fails
test: $(GDS)
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	$(MAKE) --no-print-directory check-layout || status=1; \
	signoff run signoff/puf8x8.toml || status=1; \
	tclsh bench/ones.tcl build/signoff/puf8x8/spec || status=1; \
	python3 tests/check/responses.py build/signoff/puf8x8/spec || status=1; \
	exit $$status

clean:
	rm -rf build
