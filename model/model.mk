# The loop model: C++ around the Verilated pll_ctrl (model/), included by the Makefile.
# `make model` builds build/model/pllmodel from the RTL as it is (pll_ctrl's own parameter defaults). The lock
# aid's parameters are explored with `make model-variant K=64 DEADBAND=1 QUIET=1 PMAX=16 DHAND=1`
# (build/model/K64_D1_Q1_P16_H1/pllmodel and the logic bench beside it, logic): the same RTL Verilated with -G
# overrides; PMAX and DHAND may be left out (pll_ctrl's defaults, directory suffix _Pdef_Hdef). `make test-model`
# runs the model's unit tests; `make logic` builds the logic bench (bench/logic.cpp), which closes its loops around
# the model.
.PHONY: model model-variant test-model logic

MODEL_SRC := model/params.cpp model/table.cpp model/oscillator.cpp model/pump.cpp model/filter.cpp \
             model/loop.cpp model/linear.cpp
MODEL_HDR := $(wildcard model/*.h)
VROOT     := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)
MODEL_CXX := g++ -std=c++17 -O2 -Wall -Wextra -Imodel -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd
MODEL_LIB  = $(1)/vobj/Vpll_ctrl__ALL.a $(1)/vobj/libverilated.a -pthread -latomic
MVDIR     ?= build/model
MODEL_G   ?=

model: build/model/pllmodel

MVNAME = K$(K)_D$(DEADBAND)_Q$(QUIET)_P$(or $(PMAX),def)_H$(or $(DHAND),def)
model-variant:
	@test -n "$(K)" -a -n "$(DEADBAND)" -a -n "$(QUIET)" || { echo "give K, DEADBAND and QUIET"; exit 2; }
	$(MAKE) build/model/$(MVNAME)/pllmodel build/model/$(MVNAME)/logic MVDIR=build/model/$(MVNAME) \
	  MODEL_G="-GK=$(K) -GDEADBAND=$(DEADBAND) -GQUIET=$(QUIET) $(if $(PMAX),-GPMAX=$(PMAX)) $(if $(DHAND),-GDHAND=$(DHAND))"

# pll_ctrl Verilated as a C++ class (Vpll_ctrl) with its runtime, into $(MVDIR)/vobj
$(MVDIR)/vobj/Vpll_ctrl__ALL.a: $(RTL)
	rm -rf $(MVDIR)/vobj
	mkdir -p $(MVDIR)
	verilator --cc --build -j 2 -Wno-fatal --top-module pll_ctrl --prefix Vpll_ctrl $(MODEL_G) -Mdir $(MVDIR)/vobj \
	  $(RTL) >$(MVDIR)/verilator.log

$(MVDIR)/pllmodel: $(MODEL_SRC) model/main.cpp $(MODEL_HDR) $(MVDIR)/vobj/Vpll_ctrl__ALL.a
	$(MODEL_CXX) -I$(MVDIR)/vobj -o $@ $(MODEL_SRC) model/main.cpp $(call MODEL_LIB,$(MVDIR))

# the logic bench (bench/logic.cpp) on this Verilated pll_ctrl (`make logic`: build/model/logic)
$(MVDIR)/logic: $(MODEL_SRC) bench/logic.cpp $(MODEL_HDR) $(MVDIR)/vobj/Vpll_ctrl__ALL.a
	$(MODEL_CXX) -I$(MVDIR)/vobj -o $@ $(MODEL_SRC) bench/logic.cpp $(call MODEL_LIB,$(MVDIR))

build/model/test_model: $(MODEL_SRC) model/test_model.cpp $(MODEL_HDR) build/model/vobj/Vpll_ctrl__ALL.a
	$(MODEL_CXX) -Ibuild/model/vobj -o $@ $(MODEL_SRC) model/test_model.cpp $(call MODEL_LIB,build/model)

# the ramp cases run the pllmodel binary itself
test-model: build/model/test_model build/model/pllmodel
	build/model/test_model

logic: build/model/logic
