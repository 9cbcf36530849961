#include "bench.hpp"

#include "Vgalena_logic.h"
#include "Vgalena_logic___024root.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace galena::logic {

namespace {

template <typename Wide>
unsigned field(const Wide& wide, int low, int width)
{
    unsigned value = 0;
    for (int k = 0; k < width; ++k) {
        int index = low + k;
        value |= ((wide[index / 32] >> (index % 32)) & 1u) << k;
    }
    return value;
}

std::uint16_t pack(const std::vector<int>& bits)
{
    std::uint16_t word = 0;
    for (int k = 0; k < 16; ++k)
        word |= static_cast<std::uint16_t>(bits[k] & 1) << k;
    return word;
}

constexpr int seq_eval_state = 6;

}

Bench::Bench(const Scenario& scenario)
    : scenario_(scenario), top_(std::make_unique<Vgalena_logic>()),
      link_(std::make_unique<model::Link>(scenario.parameters, scenario.channel, scenario.mode))
{
    flight_ps_ = link_->strobe_latency() * 1e12;
    auto seeded = seeded_impairments(impairment_seed);
    for (int b = 0; b < 16; ++b) {
        impairments[b].dq_skew_s = seeded[b].skew_ps * 1e-12 + scenario.dq_skew_s;
        impairments[b].dq_offset_v = seeded[b].offset_mv * 1e-3 + scenario.dq_offset_v;
        impairments[b].dqs_offset_v = scenario.dqs_offset_v;
        impairments[b].duty_error_s = scenario.duty_error_s;
        stream_position_[b] = static_cast<std::size_t>(9 * b);
        flip_[b] = -1;
    }

    top_->clk_ctl = 0;
    top_->rst = 1;
    top_->div4 = 0;
    top_->even = 0;
    top_->odd = 0;
    top_->host_read = 0;
    top_->host_calibrate = 0;
    top_->reg_address = 0;
    top_->reg_write_data = 0;
    top_->reg_write = 0;
    top_->eval();
    slip_code_ = top_->rootp->galena_logic__DOT__slip_code;
    rearm_ = top_->rootp->galena_logic__DOT__rearm;
    reset_ = top_->rootp->galena_logic__DOT__reset;
    cycle(4);
    top_->rst = 0;
    cycle(4);
}

Bench::~Bench() = default;

void Bench::cycle(long count)
{
    for (long k = 0; k < count; ++k) {
        rising_edge();
        run_until(now_ps_ + clock_ps / 2);
        falling_edge();
        run_until(now_ps_ + clock_ps / 2);
        now_ps_ += clock_ps;
        ++cycle_count_;
    }
}

void Bench::write(int address, int data)
{
    top_->reg_address = static_cast<unsigned>(address);
    top_->reg_write_data = static_cast<unsigned>(data);
    top_->reg_write = 1;
    cycle();
    top_->reg_write = 0;
}

int Bench::read(int address)
{
    top_->reg_address = static_cast<unsigned>(address);
    top_->eval();
    return top_->reg_read_data;
}

void Bench::host_read(bool calibrate)
{
    top_->host_read = 1;
    top_->host_calibrate = calibrate ? 1 : 0;
    cycle();
    top_->host_read = 0;
    top_->host_calibrate = 0;
}

void Bench::flip_in_next_read(int bit, int position)
{
    flip_[bit] = position;
}

BitCodes Bench::codes(int bit)
{
    BitCodes result;
    int byte = bit / 8;
    result.vref = static_cast<int>(field(top_->vref_code, bit * 6, 6));
    result.deskew = static_cast<int>(field(top_->deskew_code, bit * 6, 6));
    result.dqs_vref = (top_->dqs_vref_code >> (byte * 6)) & 63;
    result.quarter = (top_->quarter_code >> (byte * 3)) & 7;
    int code = read(reg::code + bit);
    result.slip = (code >> 12) & 15;
    return result;
}

// High phase minus low phase, halved, of the sampler clock that a steady toggling strobe gives
// at these codes, taken from the link with this bit's own impairments
double Bench::sampler_duty_error_ps(int bit, const model::Codes& codes) const
{
    const int idle = 8, toggles = 48, skipped = 8;
    model::Burst burst;
    burst.dq.assign(idle + toggles + idle, 0);
    burst.dqs.assign(idle + toggles + idle, 0);
    for (int k = 0; k < toggles; ++k)
        burst.dqs[idle + k] = (k % 2 == 0) ? 1 : 0;
    burst.gate_open_s = 0.0;
    burst.gate_close_s = (idle + toggles + idle) * link_->ui();

    std::vector<model::Sample> edges = link_->read(burst, codes, impairments[bit]);
    double sum = 0.0;
    int pairs = 0;
    for (std::size_t k = skipped; k + 2 + skipped < edges.size(); ++k) {
        if (!edges[k].rising || edges[k + 1].rising || !edges[k + 2].rising)
            continue;
        double high = edges[k + 1].time_s - edges[k].time_s;
        double low = edges[k + 2].time_s - edges[k + 1].time_s;
        sum += (high - low) / 2;
        ++pairs;
    }
    // a strobe that hardly toggles at these codes gives no figure, which fails the case's check
    if (pairs < 8)
        return std::numeric_limits<double>::quiet_NaN();
    return sum / pairs * 1e12;
}

void Bench::rising_edge()
{
    run_until(now_ps_);

    bool command_seen = top_->read_command;
    bool calibrate_seen = top_->read_calibrate;
    if (command_seen)
        generator_words.push_back(top_->prbs_word);

    top_->clk_ctl = 1;
    top_->eval();
    watch_controls(now_ps_);

    if (command_seen)
        command(calibrate_seen);

    for (int b = 0; b < 16; ++b)
        if ((top_->read_valid >> b) & 1u)
            received[b].push_back(static_cast<std::uint16_t>(field(top_->read_data, b * 16, 16)));

    bool gate = top_->gate_en & 1u;
    if (gate && !gate_) {
        period_ = std::make_unique<Period>();
        period_->open_ps = now_ps_;
        period_->predicted_close_ps = predicted_close(now_ps_);
        compute_period();
        check_control_margin();
    } else if (!gate && gate_ && period_) {
        period_->closed = true;
        period_->close_ps = now_ps_;
        if (std::fabs(period_->close_ps - period_->predicted_close_ps) > 0.5)
            compute_period();
        period_.reset();
    }
    gate_ = gate;

    if (trace_ && top_->rootp->galena_logic__DOT__sequencer__DOT__state == seq_eval_state)
        trace_dwell();
}

void Bench::falling_edge()
{
    top_->clk_ctl = 0;
    top_->eval();
    watch_controls(now_ps_ + clock_ps / 2);
}

// rearm falls in the evaluation that opens the gate, before the period's div4 edges are
// queued, so the time from the last change of rearm or the reset to the first of them is
// checked once they are
void Bench::check_control_margin()
{
    double first = std::numeric_limits<double>::infinity();
    for (const auto& queue : events_)
        for (const SlotEvent& event : queue)
            if (event.kind == SlotEvent::Divider) {
                first = std::min(first, event.time_ps);
                break;
            }
    if (first - control_moved_ps_ < control_margin_ps)
        ++controls_moved_in_burst_;
}

// slip_code, rearm and the reset reach the strobe domains untimed, so they may move only while
// every div4 stands still, with no edge of a burst still on its way, and the slip only with the
// gate closed
void Bench::watch_controls(double at_ps)
{
    auto* root = top_->rootp;
    std::uint64_t slip_code = root->galena_logic__DOT__slip_code;
    bool rearm = root->galena_logic__DOT__rearm;
    bool reset = root->galena_logic__DOT__reset;
    if (slip_code == slip_code_ && rearm == rearm_ && reset == reset_)
        return;

    bool still = divider_ == 0;
    for (const auto& queue : events_)
        for (const SlotEvent& event : queue)
            if (event.kind == SlotEvent::Divider)
                still = false;
    bool gate_closed = !gate_ && !(top_->gate_en & 1u);
    if (!still || (slip_code != slip_code_ && !gate_closed))
        ++controls_moved_in_burst_;
    if (rearm != rearm_ || reset != reset_)
        control_moved_ps_ = at_ps;

    slip_code_ = slip_code;
    rearm_ = rearm;
    reset_ = reset;
}

// apply the strobe-domain events up to and including end_ps, one evaluation per divider change
void Bench::run_until(double end_ps)
{
    for (;;) {
        double next = std::numeric_limits<double>::infinity();
        for (const auto& queue : events_)
            if (!queue.empty())
                next = std::min(next, queue.front().time_ps);
        if (next > end_ps)
            break;
        bool divider_moved = false;
        for (int b = 0; b < 16; ++b) {
            auto& queue = events_[b];
            while (!queue.empty() && queue.front().time_ps <= next) {
                const SlotEvent& event = queue.front();
                if (event.kind == SlotEvent::Divider) {
                    divider_ = static_cast<std::uint16_t>((divider_ & ~(1u << b)) | (unsigned(event.level) << b));
                    divider_moved = true;
                } else {
                    int& slots = event.kind == SlotEvent::Even ? even_[b] : odd_[b];
                    slots = (slots & ~(1 << event.slot)) | (event.level << event.slot);
                }
                queue.pop_front();
            }
        }
        std::uint64_t even = 0, odd = 0;
        for (int b = 0; b < 16; ++b) {
            even |= static_cast<std::uint64_t>(even_[b]) << (4 * b);
            odd |= static_cast<std::uint64_t>(odd_[b]) << (4 * b);
        }
        top_->even = even;
        top_->odd = odd;
        top_->div4 = divider_;
        if (divider_moved)
            top_->eval();

    }
}

// bit 0 leaves the DRAM this long after the clock edge, ahead of gate_lead_ps by the strobe's
// flight through the channel and its receiver
double Bench::data_after_edge_ps() const
{
    return gate_lead_ps - flight_ps_;
}

// the DRAM takes the command on this edge
void Bench::command(bool calibrate)
{
    Read read;
    read.bit0_ps = now_ps_ + dram_latency * clock_ps + data_after_edge_ps();
    read.calibrate = calibrate;

    // after an idle spell the DRAM starts its pattern again, so every dwell of a sweep
    // carries the same bits
    if (now_ps_ - last_command_ps_ > restart_after_clocks * clock_ps)
        for (int b = 0; b < 16; ++b)
            stream_position_[b] = static_cast<std::size_t>(9 * b);
    last_command_ps_ = now_ps_;

    for (int b = 0; b < 16; ++b) {
        if (calibrate) {
            read.words[b] = calibration_burst;
        } else {
            read.words[b] = pack(prbs7(16, stream_position_[b]));
            stream_position_[b] = (stream_position_[b] + 16) % 127;
            sent[b].push_back(read.words[b]);
            if (flip_[b] >= 0)
                read.words[b] ^= static_cast<std::uint16_t>(1u << flip_[b]);
            flip_[b] = -1;
        }
    }
    reads_.push_back(read);
    while (reads_.size() > 64 && reads_.front().bit0_ps < now_ps_ - 8 * clock_ps)
        reads_.erase(reads_.begin());

    // a read that lands in the open period changes its waveform
    if (period_ && read.bit0_ps - 4 * ui_ps < period_->predicted_close_ps) {
        period_->predicted_close_ps = predicted_close(period_->open_ps);
        compute_period();
    }
}

// reads up to two clocks apart keep the strobe toggling, so they share one gate period
double Bench::predicted_close(double open_ps) const
{
    double last = -1.0;
    for (const Read& read : reads_) {
        if (read.bit0_ps < open_ps)
            continue;
        if (last < 0.0 || read.bit0_ps - last <= 2 * clock_ps + 1.0)
            last = read.bit0_ps;
        else if (read.bit0_ps > last)
            break;
    }
    if (last < 0.0)
        return open_ps + 2 * clock_ps;
    // gate_en falls two clocks after it rose
    return last + 2 * clock_ps - data_after_edge_ps();
}

std::vector<const Bench::Read*> Bench::period_reads(double close_ps) const
{
    std::vector<const Read*> result;
    for (const Read& read : reads_)
        if (read.bit0_ps >= period_->open_ps && read.bit0_ps - 4 * ui_ps < close_ps)
            result.push_back(&read);
    return result;
}

void Bench::compute_period()
{
    double close = period_->closed ? period_->close_ps : period_->predicted_close_ps;
    auto reads = period_reads(close);

    // wire sequences from 6 UI before the gate opens, so that the whole toggling preamble is
    // in them, to 2 UI after the last postamble; the model holds the end values outside them
    long first_ui = static_cast<long>(std::floor((period_->open_ps - 6 * ui_ps) / ui_ps));
    double origin = first_ui * ui_ps;
    double end = period_->open_ps + 8 * ui_ps;
    for (const Read* read : reads)
        end = std::max(end, read->bit0_ps + 20 * ui_ps);
    long count = static_cast<long>(std::ceil((end - origin) / ui_ps));

    std::array<model::Burst, 16> bursts;
    for (auto& burst : bursts) {
        burst.dq.assign(count, 0);
        burst.dqs.assign(count, 0);
        burst.gate_open_s = (period_->open_ps - origin) * 1e-12;
        burst.gate_close_s = (close - origin) * 1e-12;
    }

    std::vector<int> strobe(count, 0);
    for (std::size_t r = 0; r < reads.size(); ++r) {
        long bit0 = std::lround((reads[r]->bit0_ps - origin) / ui_ps);
        bool follows = r > 0 && reads[r]->bit0_ps - reads[r - 1]->bit0_ps <= 2 * clock_ps + 1.0;
        bool followed = r + 1 < reads.size() && reads[r + 1]->bit0_ps - reads[r]->bit0_ps <= 2 * clock_ps + 1.0;
        // preamble, or the toggling that carries on from the read before
        long from = follows ? std::lround((reads[r - 1]->bit0_ps - origin) / ui_ps) + 16 : bit0 - 2 * preamble_toggles;
        for (long u = std::max(0L, from); u < bit0 + 16 && u < count; ++u)
            strobe[u] = ((u - bit0) % 2 == 0) ? 1 : 0;
        if (!followed && bit0 + 16 < count)
            strobe[bit0 + 16] = 1;
        for (int b = 0; b < 16; ++b)
            for (int k = 0; k < 16; ++k)
                if (bit0 + k >= 0 && bit0 + k < count)
                    bursts[b].dq[bit0 + k] = (reads[r]->words[b] >> k) & 1;
    }
    for (int b = 0; b < 16; ++b) {
        if (!scenario_.strobe_absent)
            bursts[b].dqs = strobe;
        if (scenario_.data_absent)
            std::fill(bursts[b].dq.begin(), bursts[b].dq.end(), 0);
    }

    for (int b = 0; b < 16; ++b) {
        model::Codes codes;
        int byte = b / 8;
        codes.dq_vref = static_cast<int>(field(top_->vref_code, b * 6, 6));
        codes.deskew = static_cast<int>(field(top_->deskew_code, b * 6, 6));
        codes.dqs_vref = (top_->dqs_vref_code >> (byte * 6)) & 63;
        codes.quarter = (top_->quarter_code >> (byte * 3)) & 7;
        auto samples = link_->read(bursts[b], codes, impairments[b]);
        std::vector<Edge> edges;
        edges.reserve(samples.size());
        for (const auto& sample : samples)
            edges.push_back({sample.time_s * 1e12 + origin, sample.rising, sample.bit});
        auto events = slot_events(edges, close + reset_delay_ps);
        auto& queue = events_[b];
        while (!queue.empty() && queue.back().time_ps > now_ps_)
            queue.pop_back();
        for (const SlotEvent& event : events)
            if (event.time_ps > now_ps_)
                queue.push_back(event);
    }
}

void Bench::trace_dwell()
{
    auto* root = top_->rootp;
    int step = root->galena_logic__DOT__sequencer__DOT__step;
    int field_code = root->galena_logic__DOT__sequencer__DOT__field;
    int code = root->galena_logic__DOT__sequencer__DOT__code;
    unsigned pass_even = root->galena_logic__DOT__sequencer__DOT__pass_even;
    unsigned pass_odd = root->galena_logic__DOT__sequencer__DOT__pass_odd;
    // strobe centring passes a byte when every bit of it got all its words
    if (step == 0) {
        unsigned bytes = root->galena_logic__DOT__sequencer__DOT__pass_byte;
        pass_even = pass_odd = ((bytes & 1) ? 0x00ffu : 0u) | ((bytes & 2) ? 0xff00u : 0u);
    }
    static const char* const names[] = {"none", "dqs_vref", "vref", "deskew", "slip"};
    for (int b = 0; b < 16; ++b)
        std::fprintf(trace_, "%ld,%ld,%d,%s,%d,%d,%d,%d,%d,%d\n", dwell_count_, cycle_count_, step,
                     names[field_code % 5], code, (top_->quarter_code >> (3 * (b / 8))) & 7,
                     (top_->dqs_vref_code >> (6 * (b / 8))) & 63, b, (pass_even >> b) & 1, (pass_odd >> b) & 1);
    ++dwell_count_;
}

// mean deskew step of bit 0 from the model's own sampler edges, codes 0 and 63
double Bench::deskew_lsb_ps()
{
    model::Burst burst;
    burst.dq.assign(40, 0);
    burst.dqs.assign(40, 0);
    for (int u = 6; u < 26; ++u)
        burst.dqs[u] = (u % 2 == 0) ? 1 : 0;
    burst.gate_open_s = 2 * ui_ps * 1e-12;
    burst.gate_close_s = 38 * ui_ps * 1e-12;
    model::Codes codes;
    codes.quarter = 0;
    codes.deskew = 0;
    auto low = link_->read(burst, codes, impairments[0]);
    codes.deskew = 63;
    auto high = link_->read(burst, codes, impairments[0]);
    if (low.empty() || high.empty())
        throw std::runtime_error("the model gives no sampler edge for the deskew probe");
    return (high.front().time_s - low.front().time_s) * 1e12 / 63.0;
}

}
