# Measurement program and its tests

CXX = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra
BIN = ../build/bin
OBJ = ../build/measure

SOURCES = trace.cpp edges.cpp freq.cpp count.cpp phase.cpp tie.cpp hilo.cpp iq.cpp shift.cpp slip.cpp divide.cpp amp.cpp noise.cpp main.cpp
OBJECTS = $(SOURCES:%.cpp=$(OBJ)/%.o)
HEADERS = $(wildcard *.hpp)

all: $(BIN)/measure $(OBJ)/test_measure

$(BIN)/measure: $(OBJECTS) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(OBJ)/test_measure: $(OBJ)/test_measure.o
	$(CXX) $(CXXFLAGS) -o $@ $^

$(OBJ)/%.o: %.cpp $(HEADERS) | $(OBJ)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(BIN) $(OBJ):
	mkdir -p $@

test: all
	$(OBJ)/test_measure $(BIN)/measure ../tests/cases/measure ../tests/measure_known_misses.txt $(OBJ)/scratch

clean:
	rm -rf $(OBJ) $(BIN)/measure

.PHONY: all test clean
