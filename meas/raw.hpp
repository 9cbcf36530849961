#pragma once

#include <complex>
#include <string>
#include <vector>

namespace galena {

// in a complex plot real[k] is filled only for a vector with no imaginary part (the
// frequency scale), so vec() on a complex voltage fails instead of returning its real part
struct RawFile {
    std::string plot;
    std::vector<std::string> names;
    bool complex = false;
    std::vector<std::vector<double>> real;
    std::vector<std::vector<std::complex<double>>> cplx;
    const std::vector<double>& vec(const std::string& name) const;
    const std::vector<std::complex<double>>& cvec(const std::string& name) const;

    std::string path;
    int find(const std::string& name) const;
    bool has(const std::string& name) const { return find(name) >= 0; }
};

// a file holding several plots (ngspice -r after .op and .tran) yields its last one
RawFile read_raw(const std::string& path);
std::vector<RawFile> read_raw_plots(const std::string& path);

}
