#pragma once

#include <memory>
#include <string>
#include <vector>

namespace galena::model {

enum class Channel { Short, Long };
enum class Mode { Short, Long };

struct Codes {
    int dq_vref = 32;    // 0 to 63, this bit's VREF DAC
    int dqs_vref = 32;   // 0 to 63, the byte's DQS VREF DAC
    int quarter = 0;     // 0 to 7
    int deskew = 32;     // 0 to 63, this bit's deskew line
};

// What sets one bit apart from the model's own lane. The lane's own bit has none of these.
struct Impairment {
    double dq_skew_s = 0.0;      // DQ leaves the DRAM this much later than DQS
    double dq_offset_v = 0.0;    // DQ receiver and sampler offset, referred to the pad
    double dqs_offset_v = 0.0;   // DQS receiver offset, referred to the pad
    double duty_error_s = 0.0;   // DQS high phase at the DRAM longer than a UI by this much
};

// Wire sequences as the bench DRAM sends them, one value a UI from UI 0: dq the data level
// (0 while idle), dqs the strobe level (0 while idle and in the static preamble).
// gate_open_s and gate_close_s are the times at which gate_en rises and falls at the strobe
// gate, on the same time axis (UI 0 starts at 0 at the DRAM). The gate changes state only
// while the gated strobe is low, as strobe_gate does.
struct Burst {
    std::vector<int> dq;
    std::vector<int> dqs;
    double gate_open_s = 0.0;
    double gate_close_s = 1.0;
};

// One sampler clock edge that passed the gate, with the sampler's decision.
struct Sample {
    double time_s = 0.0;   // sampler clock edge, same time axis as Burst
    bool rising = true;    // true for clk (even sampler), false for clkb (odd sampler)
    int bit = 0;
};

// A lane (one DQ bit and its strobe) at one corner, on one channel and receiver mode, with
// its parameters from the block runs (the text file that the model bench writes).
class Link {
public:
    Link(const std::string& parameter_file, Channel channel, Mode mode);
    ~Link();
    Link(Link&&) noexcept;
    Link& operator=(Link&&) noexcept;

    // Every gated sampler edge and its decision, in time order. Deterministic: no noise or
    // jitter is added, so that training on the model is repeatable.
    std::vector<Sample> read(const Burst& burst, const Codes& codes, const Impairment& impairment) const;

    double ui() const;

    // DRAM strobe edge to the 50% point of the DQS receiver output's linear edge response
    double strobe_latency() const;

private:
    struct State;
    std::unique_ptr<State> state_;
};

}
