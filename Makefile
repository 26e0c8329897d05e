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

.PHONY: all test check-layout schematic clean

all: $(GDS)

# Draw every leaf and tile every block in one Magic run
# Magic exits 0 after a Tcl error in its start script, so stale files are removed first
# and every output must exist afterwards.
$(GDS) $(RECORDS) $(NETLISTS) &: layout/build.tcl $(wildcard layout/*.tcl layout/*.plan schematic/*.spice) $(MAGICRC)
	@mkdir -p build/gds
	@rm -f $(GDS) $(RECORDS) $(NETLISTS)
	$(MAGIC) layout/build.tcl </dev/null
	@for file in $(GDS) $(RECORDS) $(NETLISTS); do \
	  test -s $$file || { echo "make: layout/build.tcl did not write $$file" >&2; exit 1; }; \
	done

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

# Run the tests, the layout check and the sign-off, and fail if any fails
test: $(GDS)
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	$(MAKE) --no-print-directory check-layout || status=1; \
	signoff run signoff/puf8x8.toml || status=1; \
	exit $$status

clean:
	rm -rf build
