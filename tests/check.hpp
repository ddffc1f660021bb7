// Pass and fail counts shared by the bench tests
#pragma once
#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <string>

inline int passed = 0, failed = 0;

inline void check(const std::string& name, bool ok) {
    std::printf("%s %s\n", ok ? "PASS" : "FAIL", name.c_str());
    (ok ? passed : failed)++;
}

inline bool near(double a, double b, double tolerance) { return std::fabs(a - b) <= tolerance; }

// True when the action throws, and its message holds the given text
inline bool throws(const std::function<void()>& action, const std::string& containing = "") {
    try {
        action();
    } catch (const std::exception& error) {
        return std::string(error.what()).find(containing) != std::string::npos;
    }
    return false;
}
