# Loop model, its tests and the logic bench

CXX = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra
VERILATOR = verilator
BIN = ../build/bin
OBJ = ../build/model
VOBJ = $(OBJ)/verilated
RTL = ../rtl
CASES = ../tests/cases/model
PARAMS = $(CASES)/nominal.params

# The package must come first
RTL_SOURCES = $(RTL)/bacrys_pkg.sv $(filter-out $(RTL)/bacrys_pkg.sv,$(wildcard $(RTL)/*.sv))
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
VINCLUDE = -isystem $(VOBJ) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd

MODEL_SOURCES = params.cpp tank.cpp transformer.cpp loop.cpp linear.cpp series.cpp
PROGRAM_SOURCES = rig.cpp commands.cpp logic_bench.cpp main.cpp
MODEL_OBJECTS = $(MODEL_SOURCES:%.cpp=$(OBJ)/%.o)
PROGRAM_OBJECTS = $(PROGRAM_SOURCES:%.cpp=$(OBJ)/%.o) $(OBJ)/logic.o
HEADERS = $(wildcard *.hpp)
VLIBS = $(VOBJ)/Vbacrys_ctrl__ALL.a $(VOBJ)/libverilated.a

all: $(BIN)/bacrys_model $(OBJ)/test_model

# Verilate the logic from rtl/ at build time
$(VOBJ)/Vbacrys_ctrl__ALL.a $(VOBJ)/libverilated.a &: $(RTL_SOURCES)
	@command -v $(VERILATOR) >/dev/null || { echo "model: verilator is not installed"; exit 1; }
	@echo "model: verilating bacrys_ctrl"
	rm -rf $(VOBJ)
	$(VERILATOR) --cc --build -j 2 --Mdir $(VOBJ) --top-module bacrys_ctrl \
	  -CFLAGS "-std=c++17 -O2" $(RTL_SOURCES) >$(OBJ)/verilate.log 2>&1 || \
	  { cat $(OBJ)/verilate.log; exit 1; }

$(BIN)/bacrys_model: $(MODEL_OBJECTS) $(PROGRAM_OBJECTS) $(VLIBS) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

$(OBJ)/test_model: $(OBJ)/test_model.o $(MODEL_OBJECTS)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(OBJ)/logic.o $(OBJ)/rig.o $(OBJ)/commands.o $(OBJ)/logic_bench.o: $(VLIBS)

$(OBJ)/%.o: %.cpp $(HEADERS) | $(OBJ)
	$(CXX) $(CXXFLAGS) $(VINCLUDE) -c -o $@ $<

$(BIN) $(OBJ):
	mkdir -p $@

# Known-answer tests
test: all
	$(OBJ)/test_model $(BIN)/bacrys_model $(CASES) ../tests/model_known_misses.txt $(OBJ)/scratch

# Logic bench on the nominal parameter set
logic: $(BIN)/bacrys_model
	$(BIN)/bacrys_model logic $(PARAMS) $(CASES)/logic_known_misses.txt

# One whole lock, timed, with the figures kept in the build folder
benchmark: $(BIN)/bacrys_model
	$(BIN)/bacrys_model benchmark $(PARAMS) | tee $(OBJ)/benchmark.txt

clean:
	rm -rf $(OBJ) $(BIN)/bacrys_model

.PHONY: all test logic benchmark clean
