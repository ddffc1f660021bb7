// Stored ngspice runs, found by the content of every input
#pragma once
#include <functional>
#include <string>

namespace collevel {

// Folder of stored runs; empty (the default) turns the cache off.
void set_ngspice_cache(const std::string& folder);
const std::string& ngspice_cache();

// SHA-256 of a byte string, in hex
std::string sha256_hex(const std::string& bytes);

// The key of `ngspice -b deck` run in dir, or an empty string when the deck reads a file
// that the key cannot cover (the reason goes to *refusal).
std::string ngspice_cache_key(const std::string& dir, const std::string& deck, std::string* refusal = nullptr);

// Runs simulate() in dir, or copies a stored run's outputs there. simulate() must run
// ngspice and throw on any failure; only a run that returned is stored.
void cached_ngspice_run(const std::string& dir, const std::string& deck, const std::string& log,
                        const std::function<void()>& simulate);

struct NgspiceCacheCounts {
    int simulated = 0;  // keyed runs that ran ngspice and were stored
    int restored = 0;   // keyed runs copied from the cache
    int uncached = 0;   // runs without a key
};
NgspiceCacheCounts ngspice_cache_counts();

}  // namespace collevel
