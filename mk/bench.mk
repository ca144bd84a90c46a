# `make bench` (issue 5): time every stage of the flow (characterisation, array generation,
# DRC, LVS, extraction and simulation per corner for N in BENCH_NS, then the LNA at the design's
# N) and write docs/bench.md: growth with N and the share of wall time in Ixla's own Python
# against the kit's decks, ngspice and klayout-pex.  Raw numbers: build/bench/bench.json.
# About 40 min on 8 CPUs, most of it extracting N=128 (capped by BENCH_PEX_TIMEOUT seconds).
BENCH_NS          ?= 4,16,64,128
BENCH_PEX_TIMEOUT ?= 900
BENCH_SKIP        ?=

.PHONY: bench
bench: | $(STAMP) pex-venv                                   ## time per flow stage against N -> docs/bench.md
	$(PY) -m ixla.bench --ns $(BENCH_NS) --pex-timeout $(BENCH_PEX_TIMEOUT) $(if $(BENCH_SKIP),--skip $(BENCH_SKIP)) --out docs/bench.md
