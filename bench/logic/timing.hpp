#pragma once

#include <array>
#include <cstdint>
#include <vector>

namespace galena::logic {

// bench time axis in ps
constexpr double ui_ps = 100.0;
constexpr double clock_ps = 1600.0;
constexpr int dram_latency = 12;        // controller clocks from a read command to its data
// bit 0's strobe edge reaches the strobe gate this long after the clock edge that raises
// gate_en, so the gate opens half a UI into the low phase before the third toggling cycle,
// where a trained read latency would put it
constexpr double gate_lead_ps = 450.0;
// rearm and the reset must settle this long ahead of the first div4 edge of a gate period, for
// the clk_ctl flop, the rearm gate and its fan-out to the sixteen lanes; the cases show about 650 ps
constexpr double control_margin_ps = 200.0;
constexpr int preamble_toggles = 4;            // toggling strobe cycles of the read preamble
constexpr double divider_delay_ps = 40.0;      // clk falling to div4, tt
constexpr double slot_delay_ps = 50.0;         // sampler and slot latch, edge to q
constexpr double reset_delay_ps = 20.0;        // open falling to the divider's reset
constexpr int restart_after_clocks = 20;      // idle clocks after which the DRAM's pattern starts again

// what the RTL sees of one bit: div4 and the eight demux outputs
struct SlotEvent {
    double time_ps = 0.0;
    enum Kind { Divider, Even, Odd } kind = Divider;
    int slot = 0;     // 0 to 3 for Even and Odd
    int level = 0;
};

struct Edge {
    double time_ps = 0.0;
    bool rising = true;
    int bit = 0;
};

// slot rule of the demux: state 0 until the first rising edge, a count on every falling
// edge after it, even and odd bits of one cycle into the slot of the state held at the edge,
// and the divider held at 0 from the reset on
std::vector<SlotEvent> slot_events(const std::vector<Edge>& edges, double reset_ps);

std::vector<int> prbs7(std::size_t count, std::size_t offset = 0);

struct BitImpairment {
    double skew_ps = 0.0;
    double offset_mv = 0.0;
};

// fixed-seed skews and offsets for bits 1 to 15; bit 0 is the lane's own and has none
std::array<BitImpairment, 16> seeded_impairments(std::uint64_t seed);
constexpr std::uint64_t impairment_seed = 0x5eed0016;

}
