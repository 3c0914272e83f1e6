# LEF views of the cells (fira lef), included by the top Makefile after mk/fira.mk and signoff.mk.
#   make lef-hd272                      write lef/hd272/<cell>.lef (the committed copies) for cells.txt
#   build/lef/hd272/<cell>.lef          regenerated LEF (from build/hd272/<cell>/, after prep)
#   build/lef/hd272_equal.verdict       committed lef/hd272 equals the regenerated (cell, first differing line)
#   build/lef/readback.verdict          OpenROAD reads every regenerated LEF without a warning; each pin and
#                                       OBS equals the layout (KLayout on the GDS and .mag)
#   build/lef/neg_lef.verdict           a LEF pin moved 0.1 um off its shape is caught (SEED picks it)
#   build/lef/bad_lef.verdict           fira lef refuses damaged cells with file:line:cause, exit 1
# Needs HD272 (the cell list) from the top Makefile; openroad, $PYTHON_EXE (klayout), $PDK_ROOT.
LEF_HD272_CELLS ?= $(HD272)
LEF_VERDICTS := build/lef/hd272_equal.verdict build/lef/readback.verdict build/lef/neg_lef.verdict build/lef/bad_lef.verdict
LEF_HD272 := $(foreach c,$(LEF_HD272_CELLS),build/lef/hd272/$(c).lef)
lef_time = $$(awk -v a=$$t0 -v b=$$(date +%s.%N) 'BEGIN{printf "%.1fs", b-a}')

.PHONY: lef-hd272 lef-hs333 lef-check
lef-check: $(LEF_VERDICTS)
	@cat $^

# fira is phony (cmake decides), so the LEF is rewritten on every run: it takes milliseconds
build/lef/hd272/%.lef: build/hd272/%/prep.verdict templates/hd272.tpl $(FIRA_SRC) | fira
	@mkdir -p build/lef/hd272
	@build/bin/fira lef build/hd272/$* --template templates/hd272.tpl > $@.tmp && mv $@.tmp $@ || { rm -f $@.tmp; exit 1; }

lef-hd272: $(LEF_HD272)
	@mkdir -p lef/hd272
	@for c in $(LEF_HD272_CELLS); do cp build/lef/hd272/$$c.lef lef/hd272/$$c.lef; done
	@echo "lef/hd272: $(words $(LEF_HD272_CELLS)) LEF files written"

build/lef/hd272_equal.verdict: $(LEF_HD272) tests/lef/lef_equal.sh
	@t0=$$(date +%s.%N); tests/lef/lef_equal.sh hd272 lef/hd272 build/lef/hd272 $(LEF_HD272_CELLS) > build/lef/hd272_equal.log 2>&1; \
	  echo "$$(tail -n 1 build/lef/hd272_equal.log) $(lef_time)" > $@
	@cat $@

build/lef/readback.verdict: $(LEF_HD272) tests/lef/readback.sh tests/lef/dump_lef.tcl tests/lef/compare_lef.py
	@t0=$$(date +%s.%N); tests/lef/readback.sh hd272 build/lef/hd272 build/lef/readback $(LEF_HD272_CELLS) > build/lef/readback.log 2>&1; \
	  v=$$(grep -E '^(PASS|FAIL) ' build/lef/readback.log | tail -n 1); \
	  echo "$${v:-FAIL lef_readback no verdict (see build/lef/readback.log)} $(lef_time)" > $@
	@cat $@

build/lef/neg_lef.verdict: $(LEF_HD272) tests/lef/neg_lef.sh tests/lef/readback.sh tests/lef/compare_lef.py tests/lef/lef_equal.sh
	@t0=$$(date +%s.%N); if tests/lef/neg_lef.sh hd272 build/lef/hd272 $(LEF_HD272_CELLS) > build/lef/neg_lef.log 2>&1; \
	  then v="PASS neg_lef damaged LEF caught ($$(grep -m1 -o 'SEED=[0-9]*' build/lef/neg_lef.log | head -n 1), $$(grep -m1 -o 'damaged [^:]*' build/lef/neg_lef.log))"; \
	  else v="FAIL neg_lef $$(grep -m1 -E '^MISS|no LEF|no signal' build/lef/neg_lef.log | cut -c1-140) (see build/lef/neg_lef.log)"; fi; \
	  echo "$$v $(lef_time)" > $@
	@cat $@

build/lef/bad_lef.verdict: build/lef/hd272/$(firstword $(LEF_HD272_CELLS)).lef tests/lef/bad_lef.sh
	@t0=$$(date +%s.%N); tests/lef/bad_lef.sh build/bin/fira \
	  build/hd272/$(firstword $(LEF_HD272_CELLS))/fira_hd272__$(firstword $(LEF_HD272_CELLS)).mag > build/lef/bad_lef.log 2>&1; \
	  v=$$(grep -E '^(PASS|FAIL) ' build/lef/bad_lef.log | tail -n 1); \
	  echo "$${v:-FAIL lef_bad no verdict (see build/lef/bad_lef.log)} $(lef_time)" > $@
	@cat $@

# ---- hs333: the retargeted cells and the row cells of build/hs333, read back after a technology LEF
# derived from the kit's sky130hs one with our SITE (flow/platforms/hs333/make_tlef.py, into build/)
#   make lef-hs333                      write lef/hs333/<cell>.lef (the committed copies)
LEF_HS333_CELLS = $(RT_CELLS) $(ROW_CELLS)
LEF_HS333 = $(foreach c,$(LEF_HS333_CELLS),build/lef/hs333/$(c).lef)
HS333_TLEF := build/hs333/fira_hs333.tlef
LEF_VERDICTS += build/lef/hs333_equal.verdict build/lef/hs333_readback.verdict

$(HS333_TLEF): flow/platforms/hs333/make_tlef.py templates/hs333.tpl
	@python3 flow/platforms/hs333/make_tlef.py -o $@ > /dev/null

build/lef/hs333/%.lef: $(RT_OUT)/%/check.verdict templates/hs333.tpl $(FIRA_SRC) | fira
	@mkdir -p build/lef/hs333
	@build/bin/fira lef $(RT_OUT) --cell $* --template templates/hs333.tpl > $@.tmp && mv $@.tmp $@ || { rm -f $@.tmp; exit 1; }

lef-hs333: $(LEF_HS333)
	@mkdir -p lef/hs333
	@for c in $(LEF_HS333_CELLS); do cp build/lef/hs333/$$c.lef lef/hs333/$$c.lef; done
	@echo "lef/hs333: $(words $(LEF_HS333_CELLS)) LEF files written"

build/lef/hs333_equal.verdict: $(LEF_HS333) tests/lef/lef_equal.sh
	@t0=$$(date +%s.%N); tests/lef/lef_equal.sh hs333 lef/hs333 build/lef/hs333 $(LEF_HS333_CELLS) > build/lef/hs333_equal.log 2>&1; \
	  echo "$$(tail -n 1 build/lef/hs333_equal.log) $(lef_time)" > $@
	@cat $@

build/lef/hs333_readback.verdict: $(LEF_HS333) $(HS333_TLEF) tests/lef/readback.sh tests/lef/dump_lef.tcl tests/lef/compare_lef.py
	@t0=$$(date +%s.%N); LEF_TECH=$(HS333_TLEF) tests/lef/readback.sh hs333 build/lef/hs333 build/lef/hs333_readback $(LEF_HS333_CELLS) \
	  > build/lef/hs333_readback.log 2>&1; v=$$(grep -E '^(PASS|FAIL) ' build/lef/hs333_readback.log | tail -n 1); \
	  echo "$${v:-FAIL lef_readback hs333 no verdict (see build/lef/hs333_readback.log)} $(lef_time)" > $@
	@cat $@
