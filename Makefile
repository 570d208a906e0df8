LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON ?= python3
CONFIG := signoff/merrin.toml

.PHONY: typ-hi typ-lo gds plots psw-s1 psw-fast-low-supply psw-lo psw-hi-low-vout all seq typ test pytest signoff dr1 dr3 dr7 dr10 dr13 ton zcd-corners zcd-loop zcd-replica zcd-release clean

all: seq

# SEQUENCER
seq: build/seq/merrin_seq.spice

build/seq/merrin_seq.json: rtl/merrin_seq.sv syn/merrin_seq.tcl
	mkdir -p build/seq
	MERRIN_LIBERTY=$(LIBERTY) MERRIN_OUT=build/seq TMPDIR=/tmp yosys -q -l build/seq/yosys.log -c syn/merrin_seq.tcl

build/seq/merrin_seq.spice: build/seq/merrin_seq.json python/merrin/seqnet.py
	PYTHONPATH=python $(PYTHON) -m merrin.seqnet $< $(CELLS_SPICE) $@

# CONVERTER AT TYPICAL
# Short runs from the presets, printed as typ_hi and typ_lo. The 100-cycle runs of conv_hi and conv_lo are the sign-off.
TYP_PERIODS_HI := 30
TYP_PERIODS_LO := 18

typ: seq gds
	$(MAKE) -j 2 typ-hi typ-lo

typ-hi:
	signoff sim $(CONFIG) typ_hi --corner tt --at periods=$(TYP_PERIODS_HI)

typ-lo:
	signoff sim $(CONFIG) typ_lo --corner tt --at periods=$(TYP_PERIODS_LO)

# TESTS AND SIGN-OFF
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: seq gds
	signoff run $(CONFIG)
	signoff run signoff/merrin_zcd.toml

# ON-TIME SWEEP
ton:
	signoff sim $(CONFIG) blk_ton --corner tt,ss_cold,ff_hot --at temp=-40,27,105 --at vdd=2.2,3.3,3.6 -j 2

# ZERO-CURRENT CORE
zcd-corners:
	signoff sim $(CONFIG) blk_zcd --corner tt,ss_cold,ff_hot --at vout=1.0,3.0 --samples 10 -j 2

zcd-loop:
	signoff sim $(CONFIG) zcd_loop --corner tt,ss_cold,ff_hot --samples 10 -j 2

zcd-replica:
	signoff sim $(CONFIG) zcd_replica --corner tt,ss_cold,ff_hot --at vout=1.0,3.0 --samples 10 -j 2

zcd-release:
	signoff sim $(CONFIG) blk_zcd --corner tt,ss_cold,ff_hot --at vout=2.0 --at vin=0.3,0.4,0.5 -j 2

# DESIGN REVIEW RUNS
dr1: seq
	signoff sim $(CONFIG) blk_zcd --corner tt --at vout=1.0,3.0

dr3: seq
	signoff sim $(CONFIG) no_trip --corner tt

dr7: seq
	signoff sim $(CONFIG) supply_order --corner tt

dr10:
	signoff sim $(CONFIG) ref_offset --corner tt,ss_cold,ff_hot --schematic -j 2

dr13:
	signoff sim $(CONFIG) ref_out --corner tt,ss_cold,ff_hot --samples 10 -j 2

clean:
	rm -rf build

# POWER STAGE
psw-s1:
	signoff sim $(CONFIG) psw_s1 --corner tt,ss_cold,ff_hot --at vdd=2.2,3.3 -j 2

psw-fast-low-supply: seq
	signoff sim $(CONFIG) psw_lo --corner ff_hot --at vdd=2.2 --at vout=3.0 --at periods=3

psw-lo: seq
	signoff sim $(CONFIG) psw_lo --corner tt --at vout=0.5,2.0 --at periods=6 -j 2

psw-hi-low-vout: seq
	signoff sim $(CONFIG) psw_lo --corner tt --at vin=1.3 --at code=400 --at hp=1 --at rs=2250 --at vout=0.5 --at period=1e-6 --at periods=6

# ZERO-CURRENT CORE LAYOUT
gds:
	$(PYTHON_EXE) layout/zcd.py merrin_zls merrin_zcmp

# plots of both drawn cells for the README, doc/zls.png and doc/zcmp.png
plots: gds
	$(PYTHON_EXE) layout/plot.py zls zcmp

# SEQUENCER FLOW
SEQ_FLOW := $(CURDIR)/build/seq_flow
SEQ_RESULTS := $(SEQ_FLOW)/results/ihp-sg13g2/merrin_seq/base
SEQ_REPORTS := $(SEQ_FLOW)/reports/ihp-sg13g2/merrin_seq/base

.PHONY: seq-flow
seq-flow: build/seq/merrin_seq.json
	rm -rf $(SEQ_FLOW)
	mkdir -p $(SEQ_FLOW)
	$(MAKE) -C $(SEQ_FLOW) -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/syn/seq_flow.mk MERRIN_ROOT=$(CURDIR) WORK_HOME=$(SEQ_FLOW) finish
# The deck's density rules cover a whole chip (global density and 800 um tiles), so they are left to the top level.
	klayout -b -rd in_gds=$(SEQ_RESULTS)/6_final.gds -rd report_file=$(SEQ_REPORTS)/6_drc.lyrdb \
		-rd densityRules=false -rd threads=1 -r $(FLOW_HOME)/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc
	@PYTHONPATH=python $(PYTHON) -m merrin.seqflow $(SEQ_FLOW)
