#pragma once

#include <vector>

namespace galena {

struct EyeResult {
    double height = 0.0;      // V, differential; negative when closed
    double width = 0.0;       // UI
    double phase = 0.0;       // best sampling phase from the window start, s
    long shift = 0;           // sent index of the first UI in the window
    double agreement = 0.0;   // share of UIs whose sign matches the sent bit at the best phase
    long uis = 0;             // whole UIs in the window
    bool open = false;
};

struct EyeOptions {
    double ui = 100e-12;
    double from = 0.0;
    double to = 0.0;
    double step = 0.5e-12;
    double min_agreement = 0.9;
    long min_uis = 16;
};

// The sampling phase steps through one UI, with one sample per UI at each phase. The
// alignment is the shift of the sent bits against the UI index whose signs agree best.
// At that shift the opening min(v | 1) - max(v | 0) is taken at every phase: the height is
// its largest value and the width the run of phases around it where it stays above zero.
// Below the minimum agreement the eye counts as closed and only its opening is reported.
// time and value are the differential signal, bits are as sent in wire order.
EyeResult measure_eye(const std::vector<double>& time, const std::vector<double>& value,
                      const std::vector<int>& bits, const EyeOptions& options);

}
