LOOP_PROGRAM := $(BUILD)/tb/loop

.PHONY: loop

loop: $(LOOP_PROGRAM)

# mk/meas.mk is read after this file, so the library is named by its path
$(LOOP_PROGRAM): tb/loop/loop.cpp meas/meas.hpp $(BUILD)/meas/libmeas.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -pthread -Imeas $< $(BUILD)/meas/libmeas.a $(MEAS_LIBS) -o $@
