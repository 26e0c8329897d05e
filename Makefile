# kaspuftiles build

PDK_ROOT ?= /opt/pdk
# The library is drawn for one kit only, and the kit's .spiceinit reads PDK
override PDK := ihp-sg13g2
export PDK_ROOT PDK

CELLS = puf_pair puf_bitcell
GDS = $(CELLS:%=build/gds/%.gds)

MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: all test clean

all: $(GDS)

# Draw every leaf in one Magic run
# Magic exits 0 after a Tcl error in its start script, so stale files are removed first
# and every GDS must exist afterwards.
$(GDS) &: layout/build.tcl $(wildcard layout/*.tcl) $(MAGICRC)
	@mkdir -p build/gds
	@rm -f $(GDS)
	$(MAGIC) layout/build.tcl </dev/null
	@for file in $(GDS); do \
	  test -s $$file || { echo "make: layout/build.tcl did not write $$file" >&2; exit 1; }; \
	done

# Run the tests, then the sign-off, and fail if either fails
test: $(GDS)
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	signoff run signoff/puf8x8.toml || status=1; \
	exit $$status

clean:
	rm -rf build
