# fira import tests and tools (included by the top Makefile after `make fira` exists).
#   build/import/cdl.verdict     every cells/hd272/*.mag imported equals its hand CDL (own comparison)
#   build/import/cases.verdict   tests/cases/*.mag against their CDL, kit cells against the kit CDL
#   build/import/bad.verdict     tests/cases/bad: error with file:line:cause, exit 1, no output left
#   build/import/netgen.verdict  every cells/hd272 cell: imported SPICE vs hand CDL by netgen
#   make import-hd272            write build/symbolic/hd272/<cell>.sym for every drawn cell
#   make bench-import            import time per cell and total (bench/import_bench; not a test)
#   make fuzz-mag                build the libFuzzer target build/fuzz/fuzz_mag (clang++)
#   make fuzz-mag-run            run it FUZZ_SECONDS (600); verdict build/fuzz/fuzz_mag.verdict
IMPORT_CPP   ?= build/cpp
IMPORT_TESTS := $(IMPORT_CPP)/tests/cpp
IMPORT_VERDICTS := build/import/cdl.verdict build/import/cases.verdict build/import/bad.verdict build/import/netgen.verdict
FUZZ_CXX     ?= clang++
FUZZ_SECONDS ?= 600

.PHONY: import-check import-hd272 bench-import fuzz-mag fuzz-mag-run
import-check: $(IMPORT_VERDICTS)
	@cat $^

# $(1) verdict name, $(2) command, $(3) what PASS says
define import_verdict
build/import/$(1).verdict: fira
	@mkdir -p build/import
	@if $(2) > build/import/$(1).log 2>&1; then \
	  echo "PASS import_$(1) $(3) ($$$$(grep -c '^ *\(ok\|match\) ' build/import/$(1).log) checks)" > $$@; \
	else echo "FAIL import_$(1) $$$$(grep -m1 -E 'FAIL|MISMATCH' build/import/$(1).log | cut -c1-160) (see build/import/$(1).log)" > $$@; fi
endef
$(eval $(call import_verdict,cdl,$(IMPORT_TESTS)/test_import_cdl,imported hd272 cells equal their hand CDL))
$(eval $(call import_verdict,cases,$(IMPORT_TESTS)/test_import_cases,tests/cases and kit cells equal their CDL))
$(eval $(call import_verdict,bad,tests/cpp/test_import_bad.sh build/bin/fira,bad input refused with file:line:cause))
$(eval $(call import_verdict,netgen,tests/cpp/test_import_netgen.sh build/bin/fira,netgen matches imported hd272 cells))

import-hd272: fira
	@for m in cells/hd272/*.mag; do build/bin/fira import $$m --rules rules/hd272.tbl | tail -n 1 || exit 1; done

bench-import: fira
	@$(IMPORT_CPP)/import_bench --rules rules/hd272.tbl cells/hd272/*.mag

build/fuzz/fuzz_mag: tests/fuzz/fuzz_mag.cpp $(wildcard src/magic/*.cpp src/magic/*.h src/geom/*.cpp src/geom/*.inc include/fira/*.h)
	@mkdir -p build/fuzz
	$(FUZZ_CXX) -std=c++17 -g -O1 -fsanitize=fuzzer,address -Iinclude -Isrc/magic \
	  tests/fuzz/fuzz_mag.cpp $(wildcard src/magic/*.cpp src/geom/*.cpp) -o $@
fuzz-mag: build/fuzz/fuzz_mag

fuzz-mag-run: build/fuzz/fuzz_mag
	@mkdir -p build/fuzz/corpus
	@rm -f build/fuzz/crash-* build/fuzz/leak-* build/fuzz/timeout-* build/fuzz/oom-*
	@t0=$$(date +%s); build/fuzz/fuzz_mag -max_total_time=$(FUZZ_SECONDS) -print_final_stats=1 -artifact_prefix=build/fuzz/ \
	  build/fuzz/corpus tests/cases tests/cases/bad tests/cases/fuzz > build/fuzz/run.log 2>&1; rc=$$?; t=$$(( $$(date +%s) - t0 )); \
	n=$$(ls build/fuzz | grep -cE '^(crash|leak|timeout|oom)-'); \
	runs=$$(grep -oE 'stat::number_of_executed_units: *[0-9]+' build/fuzz/run.log | grep -oE '[0-9]+$$'); \
	if [ $$rc -eq 0 ] && [ $$n -eq 0 ]; then v=PASS; else v=FAIL; fi; \
	echo "$$v fuzz_mag $$t s of $(FUZZ_SECONDS), $${runs:-?} inputs, $$n findings (see build/fuzz/run.log)" > build/fuzz/fuzz_mag.verdict
	@cat build/fuzz/fuzz_mag.verdict
