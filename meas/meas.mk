MEAS_SOURCES := $(wildcard meas/*.cpp)
MEAS_OBJECTS := $(patsubst meas/%.cpp,build/obj/meas/%.o,$(MEAS_SOURCES))

CXXFLAGS += -O2 -std=c++17 -Wall -Wextra

build/bin/galena-meas: $(MEAS_OBJECTS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $(MEAS_OBJECTS) $(LDFLAGS)

build/obj/meas/%.o: meas/%.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -MMD -MP -c -o $@ $<

# the channel subcommand is compiled in only when its source is present
build/obj/meas/galena_meas.o: CXXFLAGS += $(if $(wildcard meas/channel.cpp),-DGALENA_CHANNEL)
build/obj/meas/galena_meas.o: $(wildcard meas/channel.hpp meas/channel.cpp)

-include $(MEAS_OBJECTS:.o=.d)
