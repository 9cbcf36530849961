MODEL_LIBRARY_SOURCES := model/params.cpp model/fft.cpp model/response.cpp model/path.cpp model/strobe.cpp \
	model/link.cpp model/analysis.cpp
MODEL_LIBRARY_OBJECTS := $(patsubst model/%.cpp,build/obj/model/%.o,$(MODEL_LIBRARY_SOURCES))
MODEL_MEAS_OBJECTS := build/obj/meas/eye.o build/obj/meas/wave.o build/obj/meas/prbs.o

MODEL_TARGETS := build/lib/libgalena-model.a build/bin/galena-model

# the library carries the measurement objects it calls, so that the logic bench links one archive
build/lib/libgalena-model.a: $(MODEL_LIBRARY_OBJECTS) $(MODEL_MEAS_OBJECTS)
	@mkdir -p $(dir $@)
	rm -f $@
	$(AR) rcs $@ $^

build/bin/galena-model: build/obj/model/galena_model.o build/lib/libgalena-model.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $< build/lib/libgalena-model.a $(LDFLAGS)

build/obj/model/%.o: model/%.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeas -MMD -MP -c -o $@ $<

-include $(MODEL_LIBRARY_OBJECTS:.o=.d) build/obj/model/galena_model.d
