#include "cases.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <map>
#include <memory>

namespace galena::logic {

namespace {

using model::Channel;
using model::Mode;

constexpr long training_bound = 200000;
constexpr long absent_bound = 60000;
constexpr long timeout_bound = 300;

class Case {
public:
    Case(std::string name, std::string corner, long bound, Bench& bench)
        : bench_(bench), start_(bench.cycles()), controls_moved_(bench.controls_moved_in_burst())
    {
        outcome_.name = std::move(name);
        outcome_.corner = std::move(corner);
        outcome_.bound = bound;
    }

    void check(bool good, const std::string& what)
    {
        ++outcome_.checks;
        if (!good)
            outcome_.failed.push_back(what);
    }

    bool within_bound() const { return bench_.cycles() - start_ <= outcome_.bound; }
    long left() const { return outcome_.bound - (bench_.cycles() - start_); }

    Outcome finish()
    {
        outcome_.cycles = bench_.cycles() - start_;
        long moved = bench_.controls_moved_in_burst() - controls_moved_;
        check(moved == 0, std::to_string(moved) + " changes of slip_code, rearm or the reset while a div4 was moving");
        if (outcome_.cycles > outcome_.bound) {
            ++outcome_.checks;
            outcome_.failed.push_back("cycle bound " + std::to_string(outcome_.bound) + " exceeded");
        }
        return outcome_;
    }

private:
    Bench& bench_;
    long start_;
    long controls_moved_;
    Outcome outcome_;
};

void settle(Bench& bench, long count = 40)
{
    bench.cycle(count);
}

void start_fresh(Bench& bench, int control)
{
    settle(bench);
    bench.write(reg::control, control | reg::clear);
    for (auto& words : bench.received)
        words.clear();
    for (auto& words : bench.sent)
        words.clear();
}

// isolated reads, four clocks apart
void isolated_reads(Bench& bench, int count, bool then_settle = true)
{
    for (int k = 0; k < count; ++k) {
        bench.host_read();
        bench.cycle(3);
    }
    if (then_settle)
        settle(bench);
}

int flags(Bench& bench) { return bench.read(reg::flags); }

std::string flag_list(int value)
{
    std::string text;
    for (int k = 0; k < 9; ++k)
        if (value & (1 << k))
            text += std::string(text.empty() ? "" : " ") + flag_names[k];
    return text.empty() ? "none" : text;
}

// PRBS reads with the checkers on: no error, a plausible share of ones, and every word in order
void check_reads(Case& test, Bench& bench, int control, const std::string& label)
{
    start_fresh(bench, control | reg::check);
    isolated_reads(bench, 12);
    for (int b = 0; b < 16; ++b) {
        int compared = bench.read(reg::words + b) & 0xff;
        int errors_even = bench.read(reg::errors + 2 * b);
        int errors_odd = bench.read(reg::errors + 2 * b + 1);
        std::string where = label + " bit " + std::to_string(b);
        test.check(compared >= 8, where + ": " + std::to_string(compared) + " words compared");
        test.check(errors_even == 0 && errors_odd == 0,
                   where + ": " + std::to_string(errors_even) + " even and " + std::to_string(errors_odd)
                       + " odd errors");
        test.check(bench.received[b] == bench.sent[b],
                   where + ": " + std::to_string(bench.received[b].size()) + " words of "
                       + std::to_string(bench.sent[b].size()) + ", in order and equal to those sent");
    }
    bench.write(reg::control, control);
}

// the trained codes, moved by a margin, still read without error
void check_inside_eye(Case& test, Bench& bench)
{
    struct Move {
        int deskew, vref;
        const char* name;
    };
    const Move moves[] = {{-3, 0, "deskew -3"}, {3, 0, "deskew +3"}, {0, -2, "vref -2"}, {0, 2, "vref +2"}};
    std::array<int, 16> codes{};
    for (int b = 0; b < 16; ++b)
        codes[b] = bench.read(reg::code + b);
    for (int byte = 0; byte < 2; ++byte)
        bench.write(reg::byte_override + byte, bench.read(reg::byte_code + byte));
    for (const Move& move : moves) {
        for (int b = 0; b < 16; ++b) {
            int vref = std::clamp((codes[b] & 63) + move.vref, 0, 63);
            int deskew = std::clamp(((codes[b] >> 6) & 63) + move.deskew, 0, 63);
            bench.write(reg::code_override + b, (codes[b] & 0xf000) | (deskew << 6) | vref);
        }
        check_reads(test, bench, reg::override_codes, std::string("trained codes, ") + move.name);
    }
    bench.write(reg::control, 0);
}

void program_trim_limit(Bench& bench)
{
    bench.write(reg::trim_limit, training_limit_code(bench.deskew_lsb_ps()));
}

Outcome training_case(const std::string& name, const std::string& corner, Bench& bench, bool eye)
{
    Case test(name, corner, training_bound, bench);
    program_trim_limit(bench);
    bool done = train(bench, training_bound);
    test.check(done, "training did not end");
    if (done) {
        int value = flags(bench);
        test.check(value == 0, "flags: " + flag_list(value));
        if (eye)
            check_inside_eye(test, bench);
        check_reads(test, bench, 0, "after training");
    }
    return test.finish();
}

Scenario scenario(const std::string& snapshots, const std::string& corner, Channel channel, Mode mode)
{
    Scenario result;
    result.parameters = snapshots + "/" + corner + ".params";
    result.channel = channel;
    result.mode = mode;
    return result;
}

}

int training_limit_code(double lsb_ps)
{
    if (!(lsb_ps > 0.0))
        return 1023;
    return std::clamp(static_cast<int>(std::lround(4.0 / lsb_ps * 16.0)), 1, 1022);
}

bool train(Bench& bench, long bound)
{
    long start = bench.cycles();
    bench.write(reg::control, reg::start);
    bench.cycle(4);
    while (!(bench.read(reg::status) & 2)) {
        if (bench.cycles() - start > bound)
            return false;
        bench.cycle(64);
    }
    return true;
}

std::vector<Outcome> run_cases(const std::string& snapshots, const std::vector<std::string>& only)
{
    std::vector<Outcome> outcomes;
    auto wanted = [&](const std::string& name) {
        return only.empty() || std::find(only.begin(), only.end(), name) != only.end();
    };

    // x16 training on both channels in both modes; the first run carries on into the read cases
    const struct {
        const char* name;
        Channel channel;
        Mode mode;
    } trainings[] = {{"train_long_long", Channel::Long, Mode::Long},
                     {"train_short_short", Channel::Short, Mode::Short},
                     {"train_long_short", Channel::Long, Mode::Short},
                     {"train_short_long", Channel::Short, Mode::Long}};
    for (const auto& training : trainings) {
        bool follow = training.channel == Channel::Long && training.mode == Mode::Long
                      && (wanted("single_read") || wanted("close_reads") || wanted("prbs_checker"));
        if (!wanted(training.name) && !follow)
            continue;
        Bench bench(scenario(snapshots, "tt", training.channel, training.mode));
        Outcome trained = training_case(training.name, "tt", bench, true);
        if (wanted(training.name))
            outcomes.push_back(trained);
        if (!follow)
            continue;

        if (wanted("single_read")) {
            Case test("single_read", "tt", 2000, bench);
            start_fresh(bench, 0);
            bench.host_read();
            settle(bench, 60);
            for (int b = 0; b < 16; ++b)
                test.check(bench.received[b] == bench.sent[b] && bench.sent[b].size() == 1,
                           "bit " + std::to_string(b) + ": " + std::to_string(bench.received[b].size())
                               + " words for one read, all sixteen bits equal to those sent");
            outcomes.push_back(test.finish());
        }

        if (wanted("close_reads")) {
            Case test("close_reads", "tt", 2000, bench);
            start_fresh(bench, 0);
            bench.host_read();
            bench.host_read();
            settle(bench, 60);
            bench.host_read();
            bench.cycle(1);
            bench.host_read();
            settle(bench, 60);
            for (int b = 0; b < 16; ++b)
                test.check(bench.received[b] == bench.sent[b] && bench.sent[b].size() == 4,
                           "bit " + std::to_string(b) + ": " + std::to_string(bench.received[b].size())
                               + " words for reads one and two clocks apart, equal to those sent");
            outcomes.push_back(test.finish());
        }

        if (wanted("prbs_checker")) {
            Case test("prbs_checker", "tt", 4000, bench);
            const std::vector<std::uint16_t> before = bench.generator_words;
            for (int phase = 0; phase < 2; ++phase) {
                start_fresh(bench, reg::check);
                isolated_reads(bench, 2, false);
                for (int b = 0; b < 16; ++b) {
                    int slip = (bench.read(reg::code + b) >> 12) & 15;
                    // word bit k comes from the even sampler when k + slip is even
                    int position = 5 + ((5 + slip + phase) % 2);
                    bench.flip_in_next_read(b, position);
                }
                isolated_reads(bench, 3);
                for (int b = 0; b < 16; ++b) {
                    int hit = bench.read(reg::errors + 2 * b + phase);
                    int other = bench.read(reg::errors + 2 * b + 1 - phase);
                    test.check(hit == 3 && other == 0,
                               "bit " + std::to_string(b) + ", error in the " + (phase ? "odd" : "even")
                                   + " stream: " + std::to_string(hit) + " counted there (3 expected), "
                                   + std::to_string(other) + " in the other phase");
                }
            }
            bench.write(reg::control, 0);
            // the generator steps one word on every read command
            const auto& words = bench.generator_words;
            bool good = !words.empty();
            for (std::size_t k = 0; k < words.size() && good; ++k) {
                auto bits = prbs7(16, 16 * k);
                std::uint16_t expected = 0;
                for (int j = 0; j < 16; ++j)
                    expected |= static_cast<std::uint16_t>(bits[j]) << j;
                good = words[k] == expected;
            }
            test.check(good, "generator words against PRBS7 from all ones");
            outcomes.push_back(test.finish());
        }
    }

    if (wanted("strobe_absent")) {
        auto setting = scenario(snapshots, "tt", Channel::Long, Mode::Long);
        setting.strobe_absent = true;
        Bench bench(setting);
        Case test("strobe_absent", "tt", absent_bound, bench);
        bool done = train(bench, absent_bound);
        test.check(done, "training did not end");
        int value = flags(bench);
        test.check(done && (value & 8), "flags: " + flag_list(value) + ", deskew_timeout expected");
        test.check(!(bench.read(reg::status) & 4), "training reported a pass");
        outcomes.push_back(test.finish());
    }

    if (wanted("vref_out_of_range")) {
        auto setting = scenario(snapshots, "tt", Channel::Long, Mode::Long);
        setting.dq_offset_v = 0.3;
        Bench bench(setting);
        Case test("vref_out_of_range", "tt", training_bound, bench);
        bool done = train(bench, training_bound);
        test.check(done, "training did not end");
        int value = flags(bench);
        int wanted_flags = (1 << 1) | (1 << 2) | (1 << 6);
        test.check(done && (value & wanted_flags) == wanted_flags && !(value & 8),
                   "flags: " + flag_list(value) + ", the no-window flags of steps 1, 2 and 4 expected");
        outcomes.push_back(test.finish());
    }

    if (wanted("dq_absent")) {
        auto setting = scenario(snapshots, "tt", Channel::Long, Mode::Long);
        setting.data_absent = true;
        Bench bench(setting);
        Case test("dq_absent", "tt", training_bound, bench);
        bool done = train(bench, training_bound);
        test.check(done, "training did not end");
        int value = flags(bench);
        test.check(done && (value & 2) && !(value & 8), "flags: " + flag_list(value) + ", vref_no_window expected");
        // the zeros satisfy the recurrence, so only the share of ones fails them
        start_fresh(bench, reg::check);
        isolated_reads(bench, 12);
        bool zeros = true;
        for (int b = 0; b < 16; ++b)
            zeros = zeros && bench.read(reg::errors + 2 * b) == 0 && bench.read(reg::errors + 2 * b + 1) == 0
                    && bench.read(reg::ones + 2 * b) == 0 && bench.read(reg::ones + 2 * b + 1) == 0
                    && (bench.read(reg::words + b) & 0xff) >= 8;
        test.check(zeros, "an undriven line reads as error-free zeros, caught only by the ones count");
        outcomes.push_back(test.finish());
    }

    if (wanted("strobe_offset")) {
        auto setting = scenario(snapshots, "tt", Channel::Long, Mode::Long);
        setting.dqs_offset_v = 0.040;
        Bench bench(setting);
        outcomes.push_back(training_case("strobe_offset", "tt", bench, false));
    }

    if (wanted("duty_trim")) {
        auto setting = scenario(snapshots, "tt", Channel::Long, Mode::Long);
        setting.duty_error_s = 3.5e-12;
        Bench bench(setting);
        Case test("duty_trim", "tt", training_bound, bench);
        program_trim_limit(bench);
        int limit = bench.read(reg::trim_limit);
        bool done = train(bench, training_bound);
        test.check(done, "training did not end");
        int value = flags(bench);
        test.check(!(value & ~(1 << 5)), "flags other than trim_residual: " + flag_list(value & ~(1 << 5)));
        bool over = false;
        for (int byte = 0; byte < 2; ++byte) {
            int kept = bench.read(reg::trim_residual + byte);
            int smallest = 1023, valid = 0;
            for (int k = 0; k < 5; ++k) {
                int entry = bench.read(reg::trim_table + 7 * byte + k);
                if (entry == 1023)
                    continue;
                ++valid;
                smallest = std::min(smallest, entry);
            }
            std::string where = "byte " + std::to_string(byte);
            test.check(valid >= 3, where + ": " + std::to_string(valid) + " trim codes resolved, 3 or more expected");
            test.check(kept == smallest, where + ": kept residual " + std::to_string(kept) + ", smallest "
                                             + std::to_string(smallest));
            over = over || kept > limit;
        }
        test.check(over == bool(value & (1 << 5)), std::string("trim_residual flag ")
                                                       + ((value & (1 << 5)) ? "set" : "clear") + " against limit "
                                                       + std::to_string(limit));
        outcomes.push_back(test.finish());
    }

    // an 8 ps duty error, against the trim limit; at ff a centred bit passes at nearly every
    // deskew code, so the step 3 sweep must still find the edges
    auto duty_trim_large = [&](const std::string& name, const std::string& corner) {
        auto setting = scenario(snapshots, corner, Channel::Long, Mode::Long);
        setting.duty_error_s = 8e-12;
        Bench bench(setting);
        Case test(name, corner, training_bound, bench);
        program_trim_limit(bench);
        int limit = bench.read(reg::trim_limit);

        // step 0's DQS VREF stays in BYTE_CODE through steps 1 and 2
        long start = bench.cycles();
        std::array<int, 2> centred = {-1, -1};
        bench.write(reg::control, reg::start);
        bench.cycle(4);
        bool done = false;
        while (bench.cycles() - start <= training_bound) {
            int status = bench.read(reg::status);
            int step = (status >> 4) & 7;
            if ((step == 1 || step == 2) && centred[0] < 0)
                for (int byte = 0; byte < 2; ++byte)
                    centred[byte] = bench.read(reg::byte_code + byte) & 63;
            if (status & 2) {
                done = true;
                break;
            }
            bench.cycle(64);
        }
        test.check(done, "training did not end");
        test.check(centred[0] >= 0, "step 0's DQS VREF was not seen during steps 1 and 2");
        int value = flags(bench);
        test.check(value == 0, "flags: " + flag_list(value) + ", none expected (trim_residual limit "
                                   + std::to_string(limit) + ")");
        // the duty error left at the samplers, from the bench's own link with the injected error,
        // against the trim limit in picoseconds
        const double limit_ps = 4.0;
        for (int byte = 0; byte < 2; ++byte) {
            int kept = bench.read(reg::byte_code + byte) & 63;
            std::string where = "byte " + std::to_string(byte);
            test.check(kept != centred[byte], where + ": kept DQS VREF " + std::to_string(kept)
                                                  + ", step 0's " + std::to_string(centred[byte])
                                                  + ", a trimmed code expected");
            // every bit's sampler clock: its rise and fall delays follow its own deskew code
            for (int bit = 8 * byte; bit < 8 * byte + 8; ++bit) {
                BitCodes codes = bench.codes(bit);
                model::Codes at{codes.vref, codes.dqs_vref, codes.quarter, codes.deskew};
                double trimmed = bench.sampler_duty_error_ps(bit, at);
                char text[160];
                std::snprintf(text, sizeof text, "bit %d: duty error at the samplers %.2f ps at the kept codes, limit %.1f ps",
                              bit, trimmed, limit_ps);
                test.check(std::fabs(trimmed) <= limit_ps, text);
            }
            int bit = 8 * byte;
            BitCodes codes = bench.codes(bit);
            model::Codes at{codes.vref, codes.dqs_vref, codes.quarter, codes.deskew};
            char text[160];
            if (centred[byte] >= 0) {
                at.dqs_vref = centred[byte];
                double untrimmed = bench.sampler_duty_error_ps(bit, at);
                std::snprintf(text, sizeof text, "%s: duty error %.2f ps at step 0's DQS VREF, over %.1f ps expected",
                              where.c_str(), untrimmed, limit_ps);
                test.check(std::fabs(untrimmed) > limit_ps, text);
            }
        }
        if (done)
            check_reads(test, bench, 0, "after training");
        return test.finish();
    };
    if (wanted("duty_trim_large"))
        outcomes.push_back(duty_trim_large("duty_trim_large", "tt"));
    if (wanted("ff_duty_trim_large"))
        outcomes.push_back(duty_trim_large("ff_duty_trim_large", "ff"));

    // steps 2 and 3 where the deskew range is narrower than the eye
    if (wanted("ff_train_long_long")) {
        Bench bench(scenario(snapshots, "ff", Channel::Long, Mode::Long));
        outcomes.push_back(training_case("ff_train_long_long", "ff", bench, true));
    }

    if (wanted("step_timeout")) {
        auto setting = scenario(snapshots, "tt", Channel::Long, Mode::Long);
        setting.strobe_absent = true;
        Bench bench(setting);
        Case test("step_timeout", "tt", 2 * timeout_bound, bench);
        // STEP_LIMIT 1 ends the first step after 16 cycles, and 0 at once
        for (int limit : {1, 0}) {
            bench.write(reg::step_limit, limit);
            long start = bench.cycles();
            bool done = train(bench, timeout_bound);
            long taken = bench.cycles() - start;
            int value = flags(bench);
            std::string where = "STEP_LIMIT " + std::to_string(limit);
            test.check(done && taken <= timeout_bound, where + ": training ended after " + std::to_string(taken)
                                                           + " cycles, bound " + std::to_string(timeout_bound));
            test.check(value & (1 << 8), where + ": flags " + flag_list(value) + ", step_timeout expected");
            int status = bench.read(reg::status);
            test.check((status & 3) == 2, where + ": status busy " + std::to_string(status & 1) + ", done "
                                               + std::to_string((status >> 1) & 1) + ", done alone expected");
            test.check(!(status & 4), where + ": training reported a pass");
        }
        outcomes.push_back(test.finish());
    }

    if (wanted("data_late")) {
        auto setting = scenario(snapshots, "tt", Channel::Long, Mode::Long);
        setting.dq_skew_s = 100e-12;
        Bench bench(setting);
        outcomes.push_back(training_case("data_late", "tt", bench, false));
    }

    if (wanted("ss_isolated_late")) {
        auto setting = scenario(snapshots, "ss", Channel::Long, Mode::Long);
        setting.dq_skew_s = 15e-12;
        Bench bench(setting);
        Case test("ss_isolated_late", "ss", training_bound, bench);
        program_trim_limit(bench);
        bool done = train(bench, training_bound);
        test.check(done, "training did not end");
        int value = flags(bench);
        test.check(value == 0, "flags: " + flag_list(value));
        start_fresh(bench, 0);
        bench.host_read();
        settle(bench, 60);
        for (int b = 0; b < 16; ++b)
            test.check(bench.received[b] == bench.sent[b] && bench.sent[b].size() == 1,
                       "bit " + std::to_string(b) + ": isolated read, " + std::to_string(bench.received[b].size())
                           + " words, all sixteen bits equal to those sent");
        outcomes.push_back(test.finish());
    }

    if (wanted("registers")) {
        Bench bench(scenario(snapshots, "tt", Channel::Long, Mode::Long));
        Case test("registers", "tt", 3000, bench);
        const struct {
            int address, mask;
        } writable[] = {{reg::latency, 0x1f}, {reg::dwell_reads, 0x1f}, {reg::min_words, 0x1f},
                        {reg::dwell_timeout, 0xff}, {reg::step_limit, 0xffff}, {reg::quarter_max, 0x7},
                        {reg::trim_span, 0x3}, {reg::trim_limit, 0x3ff}, {reg::cal_pattern, 0xffff},
                        {reg::trim_step, 0xf}};
        std::vector<std::pair<int, int>> all;
        for (const auto& entry : writable)
            all.push_back({entry.address, entry.mask});
        for (int b = 0; b < 16; ++b)
            all.push_back({reg::code_override + b, 0xffff});
        for (int byte = 0; byte < 2; ++byte)
            all.push_back({reg::byte_override + byte, 0x1ff});
        std::map<int, int> defaults;
        for (const auto& [address, mask] : all)
            defaults[address] = bench.read(address);
        for (int pattern : {0x5a5a, 0xa5a5, 0xffff, 0x0000})
            for (const auto& [address, mask] : all) {
                int value = (pattern ^ (address * 0x0101)) & mask;
                bench.write(address, value);
                int back = bench.read(address);
                char text[96];
                std::snprintf(text, sizeof text, "register 0x%02x: wrote 0x%04x, read 0x%04x", address, value, back);
                test.check(back == value, text);
            }
        for (const auto& [address, value] : defaults)
            bench.write(address, value);
        bench.write(reg::control, reg::override_codes | reg::check);
        test.check((bench.read(reg::control) & 6) == 6, "control bits read back");

        // the overrides reach the code outputs once the gate is closed
        for (int b = 0; b < 16; ++b)
            bench.write(reg::code_override + b, ((b % 16) << 12) | (((b * 5 + 3) & 63) << 6) | ((b * 7 + 1) & 63));
        bench.write(reg::byte_override + 0, (5 << 6) | 17);
        bench.write(reg::byte_override + 1, (2 << 6) | 45);
        bench.cycle(4);
        for (int b = 0; b < 16; ++b) {
            BitCodes codes = bench.codes(b);
            int byte = b / 8;
            test.check(codes.vref == ((b * 7 + 1) & 63) && codes.deskew == ((b * 5 + 3) & 63)
                           && codes.quarter == (byte ? 2 : 5) && codes.dqs_vref == (byte ? 45 : 17),
                       "bit " + std::to_string(b) + ": override codes at the outputs");
        }
        bench.write(reg::control, 0);
        bench.cycle(4);
        test.check(bench.codes(3).vref == 32 && bench.codes(3).deskew == 32, "codes back to the sequencer's");
        outcomes.push_back(test.finish());
    }

    return outcomes;
}

}
