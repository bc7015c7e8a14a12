LOOP_PROGRAM := $(BUILD)/tb/loop

.PHONY: loop

loop: $(LOOP_PROGRAM)

$(LOOP_PROGRAM): tb/loop/loop.cpp meas/meas.hpp $(MEAS_LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -pthread -Imeas $< $(MEAS_LIBRARY) $(MEAS_LIBS) -o $@
