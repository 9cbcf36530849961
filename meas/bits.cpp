#include <cmath>
#include "bits.hpp"

#include <algorithm>
#include <sstream>
#include <stdexcept>

namespace galena {

SlotMap parse_slot_map(const std::string& text)
{
    SlotMap map;
    bool seen_even = false, seen_odd = false;
    std::istringstream groups(text);
    std::string group;
    while (std::getline(groups, group, ';')) {
        size_t colon = group.find(':');
        if (colon == std::string::npos)
            throw std::runtime_error("slot map: group '" + group + "' has no 'even:' or 'odd:' label");
        std::string label = group.substr(0, colon);
        std::array<int, 4>* slots = nullptr;
        if (label == "even" && !seen_even) {
            slots = &map.even;
            seen_even = true;
        } else if (label == "odd" && !seen_odd) {
            slots = &map.odd;
            seen_odd = true;
        } else {
            throw std::runtime_error("slot map: unexpected or repeated label '" + label + "'");
        }

        std::array<bool, 4> key_seen{}, slot_seen{};
        std::istringstream entries(group.substr(colon + 1));
        std::string entry;
        int count = 0;
        while (std::getline(entries, entry, ',')) {
            if (entry.size() != 4 || entry[2] != '=' || (entry[0] != '0' && entry[0] != '1')
                || (entry[1] != '0' && entry[1] != '1') || entry[3] < '0' || entry[3] > '3')
                throw std::runtime_error("slot map: entry '" + entry + "' in " + label
                                         + " is not of the form 01=2 (div4, div2, slot)");
            int key = (entry[0] - '0') * 2 + (entry[1] - '0');
            int slot = entry[3] - '0';
            if (key_seen[key] || slot_seen[slot])
                throw std::runtime_error("slot map: " + label + " repeats a state or a slot in '" + entry + "'");
            key_seen[key] = slot_seen[slot] = true;
            (*slots)[key] = slot;
            ++count;
        }
        if (count != 4)
            throw std::runtime_error("slot map: " + label + " needs all four states");
    }
    if (!seen_even || !seen_odd)
        throw std::runtime_error("slot map: needs both an even and an odd group");
    return map;
}

Recovered recover_bits(const Wave& clk, const Wave& div2, const Wave& div4, const std::vector<Wave>& even,
                       const std::vector<Wave>& odd, const SlotMap& map, const BitsOptions& options)
{
    if (even.size() != 4 || odd.size() != 4)
        throw std::runtime_error("bits: each demux needs four outputs");
    if (!(options.vdd > 0) || !(options.read_delay > 0) || !std::isfinite(options.state_delay))
        throw std::runtime_error("bits: vdd and the read delay must be positive, the state delay finite");
    const double threshold = options.vdd / 2;
    const double end = clk.end();
    if (options.from >= end)
        throw std::runtime_error("bits: start time lies past the end of the waveform");

    auto rising = crossings(clk, threshold, Edge::rising, options.from, end);
    auto falling = crossings(clk, threshold, Edge::falling, options.from, end);
    if (rising.size() < 2)
        throw std::runtime_error("bits: clk '" + clk.name + "' has fewer than two rising edges after the start");

    // the read must land before the slot is written again, four clk periods later
    std::vector<double> periods;
    for (size_t k = 1; k < rising.size(); ++k)
        periods.push_back(rising[k] - rising[k - 1]);
    std::nth_element(periods.begin(), periods.begin() + periods.size() / 2, periods.end());
    double period = periods[periods.size() / 2];
    if (options.read_delay >= 4 * period)
        throw std::runtime_error("bits: read delay " + std::to_string(options.read_delay * 1e12)
                                 + " ps reaches the next write of the slot (clk period "
                                 + std::to_string(period * 1e12) + " ps)");
    // a negative state delay reads the divider just ahead of the edge, as a select latch holds it
    if (options.state_delay <= -period / 4 || options.state_delay >= period / 2)
        throw std::runtime_error("bits: state delay " + std::to_string(options.state_delay * 1e12)
                                 + " ps lies outside a quarter period before to half a period after the edge");

    struct Event {
        double time;
        bool odd;
    };
    std::vector<Event> events;
    for (double t : rising)
        events.push_back({t, false});
    for (double t : falling)
        events.push_back({t, true});
    std::sort(events.begin(), events.end(), [](const Event& a, const Event& b) { return a.time < b.time; });

    Recovered out;
    for (const auto& event : events) {
        double state_time = event.time + options.state_delay;
        double read_time = event.time + options.read_delay;

        // past the end the slot is read at the last sample, once it has been written
        if (state_time > end || event.time + options.read_delay / 2 > end)
            break;
        if (state_time < clk.start())
            continue;
        read_time = std::min(read_time, end);

        int key = (div4.at(state_time) > threshold ? 2 : 0) + (div2.at(state_time) > threshold ? 1 : 0);
        int slot = event.odd ? map.odd[key] : map.even[key];
        const Wave& output = event.odd ? odd[slot] : even[slot];
        out.bits.push_back(output.at(read_time) > threshold ? 1 : 0);
        out.edge.push_back(event.time);
        out.slot.push_back(slot);
        out.odd.push_back(event.odd);
    }
    return out;
}

Alignment align_bits(const std::vector<int>& received, const std::vector<int>& sent)
{
    if (received.empty())
        throw std::runtime_error("bits: nothing received");
    if (received.size() > sent.size())
        throw std::runtime_error("bits: received " + std::to_string(received.size()) + " bits, more than the "
                                 + std::to_string(sent.size()) + " sent");
    Alignment best;
    best.errors = static_cast<long>(received.size()) + 1;
    for (size_t offset = 0; offset + received.size() <= sent.size(); ++offset) {
        long errors = 0;
        for (size_t k = 0; k < received.size() && errors <= best.errors; ++k)
            errors += received[k] != sent[offset + k];
        if (errors < best.errors) {
            best.errors = errors;
            best.offset = static_cast<long>(offset);
            best.ties = 0;
        } else if (errors == best.errors) {
            ++best.ties;
        }
    }
    return best;
}

}
