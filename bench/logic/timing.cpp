#include "timing.hpp"

#include <algorithm>
#include <cmath>

namespace galena::logic {

std::vector<SlotEvent> slot_events(const std::vector<Edge>& edges, double reset_ps)
{
    std::vector<SlotEvent> events;
    int state = 0;
    bool started = false;
    bool held = false;
    int divider = 0;
    for (const Edge& edge : edges) {
        if (!held && edge.time_ps >= reset_ps) {
            held = true;
            state = 0;
            if (divider) {
                events.push_back({reset_ps, SlotEvent::Divider, 0, 0});
                divider = 0;
            }
        }
        if (edge.rising) {
            started = true;
            events.push_back({edge.time_ps + slot_delay_ps, SlotEvent::Even, state, edge.bit});
            continue;
        }
        events.push_back({edge.time_ps + slot_delay_ps, SlotEvent::Odd, state, edge.bit});
        if (!started || held)
            continue;
        state = (state + 1) % 4;
        int level = state >> 1;
        if (level != divider) {
            events.push_back({edge.time_ps + divider_delay_ps, SlotEvent::Divider, 0, level});
            divider = level;
        }
    }
    if (!held && divider && std::isfinite(reset_ps))
        events.push_back({reset_ps, SlotEvent::Divider, 0, 0});
    std::stable_sort(events.begin(), events.end(),
                     [](const SlotEvent& a, const SlotEvent& b) { return a.time_ps < b.time_ps; });
    return events;
}

std::vector<int> prbs7(std::size_t count, std::size_t offset)
{
    std::vector<int> bits;
    bits.reserve(count);
    unsigned state = 0x7f;
    for (std::size_t k = 0; k < offset % 127 + count; ++k) {
        unsigned feedback = ((state >> 6) ^ (state >> 5)) & 1u;
        state = ((state << 1) | feedback) & 0x7f;
        if (k >= offset % 127)
            bits.push_back(static_cast<int>(feedback));
    }
    return bits;
}

namespace {

// splitmix64, so that the draw is the same with every compiler and library
std::uint64_t next_random(std::uint64_t& state)
{
    state += 0x9e3779b97f4a7c15ull;
    std::uint64_t z = state;
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ull;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebull;
    return z ^ (z >> 31);
}

double uniform(std::uint64_t& state, double low, double high)
{
    double unit = static_cast<double>(next_random(state) >> 11) / 9007199254740992.0;
    return low + (high - low) * unit;
}

}

std::array<BitImpairment, 16> seeded_impairments(std::uint64_t seed)
{
    std::array<BitImpairment, 16> result{};
    std::uint64_t state = seed;
    for (int b = 1; b < 16; ++b) {
        result[b].skew_ps = uniform(state, -10.0, 10.0);
        result[b].offset_mv = uniform(state, -5.0, 5.0);
    }
    return result;
}

}
