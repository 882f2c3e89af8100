MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LIBRARY = $(wildcard lib/goad/*.tcl)

.PHONY: all layouts test unit signoff pending clean

all: layouts

layouts: build/mag/.prims

build/mag/.prims: layout/prims.tcl $(LIBRARY)
	rm -rf build/mag
	mkdir -p build
	GOAD_SCRIPT=layout/prims.tcl $(MAGIC) layout/build.tcl < /dev/null > build/prims.log 2>&1 || { tail -20 build/prims.log; exit 1; }
	grep -q '^goad: built' build/prims.log || { tail -20 build/prims.log; exit 1; }
	touch $@

# every step runs and the pending list is printed even when an earlier step fails
test: layouts
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	signoff run signoff/prims.toml || status=1; \
	signoff run signoff/hpdrv.toml || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

unit: layouts
	tclsh tests/all.tcl

signoff: layouts
	signoff run signoff/prims.toml
	signoff run signoff/hpdrv.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
