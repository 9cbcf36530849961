#pragma once

#include "link.hpp"
#include "timing.hpp"

#include <array>
#include <cstdint>
#include <cstdio>
#include <deque>
#include <limits>
#include <memory>
#include <string>
#include <vector>

class Vgalena_logic;

namespace galena::logic {

struct Scenario {
    std::string parameters;
    model::Channel channel = model::Channel::Long;
    model::Mode mode = model::Mode::Long;
    bool strobe_absent = false;
    bool data_absent = false;
    double dq_skew_s = 0.0;
    double dq_offset_v = 0.0;
    double dqs_offset_v = 0.0;
    double duty_error_s = 0.0;
};

// register map
namespace reg {
constexpr int control = 0x00, status = 0x01, flags = 0x02, unresolved = 0x03, latency = 0x04,
              dwell_reads = 0x05, min_words = 0x06, dwell_timeout = 0x07, step_limit = 0x08,
              quarter_max = 0x09, trim_span = 0x0a, trim_limit = 0x0b, cal_pattern = 0x0c,
              trim_residual = 0x0d, trim_step = 0x0f, code = 0x10, code_override = 0x20, byte_code = 0x30,
              byte_override = 0x32, errors = 0x40, ones = 0x60, words = 0x80, trim_table = 0xa0;
constexpr int start = 1, override_codes = 2, check = 4, flush = 8, clear = 16;
}

constexpr std::uint16_t calibration_burst = 0x8e35;

const char* const flag_names[] = {"dqs_no_window", "vref_no_window", "deskew_no_window", "deskew_timeout",
                                  "trim_no_window", "trim_residual", "recentre_no_window", "align_fail",
                                  "step_timeout"};

struct BitCodes {
    int vref = 0, deskew = 0, slip = 0, dqs_vref = 0, quarter = 0;
};

class Bench {
public:
    explicit Bench(const Scenario& scenario);
    ~Bench();

    void cycle(long count = 1);
    void write(int address, int data);
    int read(int address);
    void host_read(bool calibrate = false);
    void flip_in_next_read(int bit, int position);

    long cycles() const { return cycle_count_; }
    long controls_moved_in_burst() const { return controls_moved_in_burst_; }
    BitCodes codes(int bit);
    void trace_to(std::FILE* file) { trace_ = file; }
    double deskew_lsb_ps();
    double sampler_duty_error_ps(int bit, const model::Codes& codes) const;

    std::array<std::vector<std::uint16_t>, 16> received;
    std::array<std::vector<std::uint16_t>, 16> sent;
    std::vector<std::uint16_t> generator_words;
    std::array<model::Impairment, 16> impairments;

private:
    struct Read {
        double bit0_ps = 0.0;
        bool calibrate = false;
        std::array<std::uint16_t, 16> words{};
    };
    struct Period {
        double open_ps = 0.0;
        double close_ps = 0.0;
        bool closed = false;
        double predicted_close_ps = 0.0;
        std::size_t reads_seen = 0;
    };

    void rising_edge();
    void falling_edge();
    void run_until(double end_ps);
    void command(bool calibrate);
    void compute_period();
    std::vector<const Read*> period_reads(double close_ps) const;
    double predicted_close(double open_ps) const;
    void trace_dwell();
    void watch_controls(double at_ps);
    void check_control_margin();

    Scenario scenario_;
    std::unique_ptr<Vgalena_logic> top_;
    std::unique_ptr<model::Link> link_;
    double flight_ps_ = 0.0;
    double data_after_edge_ps() const;
    double now_ps_ = 0.0;
    long cycle_count_ = 0;
    bool gate_ = false;
    bool pending_read_ = false;
    bool pending_calibrate_ = false;
    std::vector<Read> reads_;
    std::array<std::size_t, 16> stream_position_{};
    double last_command_ps_ = -1e12;
    std::array<int, 16> flip_{};
    std::unique_ptr<Period> period_;
    std::array<std::deque<SlotEvent>, 16> events_;
    std::array<int, 16> even_{}, odd_{};
    std::uint16_t divider_ = 0;
    std::FILE* trace_ = nullptr;
    long dwell_count_ = 0;
    std::uint64_t slip_code_ = 0;
    bool rearm_ = false, reset_ = false;
    long controls_moved_in_burst_ = 0;
    double control_moved_ps_ = -1e12;
};

}
