#include "ngspice_cache.hpp"

#include <array>
#include <atomic>
#include <cerrno>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fcntl.h>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <sys/file.h>
#include <sys/stat.h>
#include <unistd.h>
#include <vector>

extern char** environ;

namespace fs = std::filesystem;

namespace collevel {
namespace {

const char* const manifest_title = "collevel ngspice cache 1";

std::string cache_folder;
std::atomic<int> simulated_runs{0}, restored_runs{0}, uncached_runs{0};

// SHA-256 (FIPS 180-4)
const uint32_t round_constants[64] = {
    0x428a2f98, 0x71374491, 0xb5c0fbcf, 0xe9b5dba5, 0x3956c25b, 0x59f111f1, 0x923f82a4, 0xab1c5ed5,
    0xd807aa98, 0x12835b01, 0x243185be, 0x550c7dc3, 0x72be5d74, 0x80deb1fe, 0x9bdc06a7, 0xc19bf174,
    0xe49b69c1, 0xefbe4786, 0x0fc19dc6, 0x240ca1cc, 0x2de92c6f, 0x4a7484aa, 0x5cb0a9dc, 0x76f988da,
    0x983e5152, 0xa831c66d, 0xb00327c8, 0xbf597fc7, 0xc6e00bf3, 0xd5a79147, 0x06ca6351, 0x14292967,
    0x27b70a85, 0x2e1b2138, 0x4d2c6dfc, 0x53380d13, 0x650a7354, 0x766a0abb, 0x81c2c92e, 0x92722c85,
    0xa2bfe8a1, 0xa81a664b, 0xc24b8b70, 0xc76c51a3, 0xd192e819, 0xd6990624, 0xf40e3585, 0x106aa070,
    0x19a4c116, 0x1e376c08, 0x2748774c, 0x34b0bcb5, 0x391c0cb3, 0x4ed8aa4a, 0x5b9cca4f, 0x682e6ff3,
    0x748f82ee, 0x78a5636f, 0x84c87814, 0x8cc70208, 0x90befffa, 0xa4506ceb, 0xbef9a3f7, 0xc67178f2};

uint32_t rotate(uint32_t x, int n) { return (x >> n) | (x << (32 - n)); }

void compress(std::array<uint32_t, 8>& state, const unsigned char* block) {
    uint32_t w[64];
    for (int i = 0; i < 16; ++i)
        w[i] = uint32_t(block[4 * i]) << 24 | uint32_t(block[4 * i + 1]) << 16 | uint32_t(block[4 * i + 2]) << 8 |
               uint32_t(block[4 * i + 3]);
    for (int i = 16; i < 64; ++i) {
        uint32_t s0 = rotate(w[i - 15], 7) ^ rotate(w[i - 15], 18) ^ (w[i - 15] >> 3);
        uint32_t s1 = rotate(w[i - 2], 17) ^ rotate(w[i - 2], 19) ^ (w[i - 2] >> 10);
        w[i] = w[i - 16] + s0 + w[i - 7] + s1;
    }
    uint32_t a = state[0], b = state[1], c = state[2], d = state[3];
    uint32_t e = state[4], f = state[5], g = state[6], h = state[7];
    for (int i = 0; i < 64; ++i) {
        uint32_t t1 = h + (rotate(e, 6) ^ rotate(e, 11) ^ rotate(e, 25)) + ((e & f) ^ (~e & g)) +
                      round_constants[i] + w[i];
        uint32_t t2 = (rotate(a, 2) ^ rotate(a, 13) ^ rotate(a, 22)) + ((a & b) ^ (a & c) ^ (b & c));
        h = g;
        g = f;
        f = e;
        e = d + t1;
        d = c;
        c = b;
        b = a;
        a = t1 + t2;
    }
    state[0] += a;
    state[1] += b;
    state[2] += c;
    state[3] += d;
    state[4] += e;
    state[5] += f;
    state[6] += g;
    state[7] += h;
}

// key inputs
struct Refused : std::runtime_error {
    using std::runtime_error::runtime_error;
};

std::string read_bytes(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::ostringstream buffer;
    buffer << in.rdbuf();
    if (in.bad()) throw std::runtime_error("read failed: " + path);
    return buffer.str();
}

void write_bytes(const std::string& path, const std::string& bytes) {
    std::ofstream out(path, std::ios::binary | std::ios::trunc);
    if (!out) throw std::runtime_error("cannot write " + path);
    out.write(bytes.data(), bytes.size());
    out.close();
    if (!out) throw std::runtime_error("write failed: " + path);
}

bool is_file(const std::string& path) {
    struct stat info;
    return stat(path.c_str(), &info) == 0 && S_ISREG(info.st_mode);
}

std::string folder_of(const std::string& path) {
    auto slash = path.rfind('/');
    if (slash == std::string::npos) return ".";
    return slash == 0 ? "/" : path.substr(0, slash);
}

std::string joined(const std::string& folder, const std::string& name) {
    return !name.empty() && name[0] == '/' ? name : folder + "/" + name;
}

std::string lowered(std::string text) {
    for (auto& c : text) c = std::tolower(static_cast<unsigned char>(c));
    return text;
}

std::vector<std::string> words_of(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) lines.push_back(line);
    return lines;
}

// The file named after an .include or .lib keyword, quoted or bare, and what follows it
std::pair<std::string, std::string> file_argument(const std::string& rest, const std::string& line) {
    size_t start = rest.find_first_not_of(" \t");
    if (start == std::string::npos) throw Refused("no file in '" + line + "'");
    char quote = rest[start];
    size_t end;
    std::string name;
    if (quote == '"' || quote == '\'') {
        end = rest.find(quote, start + 1);
        if (end == std::string::npos) throw Refused("unclosed quote in '" + line + "'");
        name = rest.substr(start + 1, end - start - 1);
        ++end;
    } else {
        end = rest.find_first_of(" \t", start);
        if (end == std::string::npos) end = rest.size();
        name = rest.substr(start, end - start);
    }
    if (name.empty()) throw Refused("no file in '" + line + "'");
    return {name, end < rest.size() ? rest.substr(end) : ""};
}

// Control commands that read a file or a path the key cannot follow
bool reads_files(const std::string& command) {
    for (const char* name : {"source", "load", "codemodel", "osdi", "pre_osdi", "shell", "cd", "snload", "snsave",
                             "edit", "gnuplot", "hardcopy", "wrs2p", "sourcepath", "setcs", "inputdir"})
        if (command == name) return true;
    return false;
}

bool writes_file(const std::string& command) {
    return command == "wrdata" || command == "write" || command == "wrnodev";
}

// ngspice looks for a relative include in the working folder first, then in the including
// file's folder, so the key follows the same order.
class KeyText {
public:
    explicit KeyText(const std::string& dir) : dir_(dir) {}

    void add_deck(const std::string& path, bool top, bool in_library, int depth) {
        if (depth > 32) throw Refused("includes nested more than 32 deep at " + path);
        const std::string includer = folder_of(path);
        auto lines = lines_of(read_bytes(path));
        bool control = false;
        for (size_t i = 0; i < lines.size(); ++i) {
            const std::string& line = lines[i];
            if (top && i == 0) {
                text_ += line + "\n";
                continue;
            }
            // Comments and blank lines leave the key, so that the netlists of two benches that
            // differ only in their comment line give one key.
            size_t start = line.find_first_not_of(" \t\r");
            if (start == std::string::npos || line[start] == '*') continue;
            const std::string low = lowered(line.substr(start));
            auto words = words_of(low);
            const std::string& first = words[0];
            if (first == ".control") control = true;
            if (first == ".endc") control = false;

            if (first.rfind(".inc", 0) == 0) {
                auto [name, rest] = file_argument(line.substr(start + first.size()), line);
                text_ += "<include>\n";
                add_deck(resolve(name, includer), false, false, depth + 1);
                text_ += "</include>\n";
                continue;
            }
            if (first == ".lib") {
                if (words.size() == 2) {
                    if (!in_library) throw Refused("'" + line + "' outside a library file");
                    text_ += line + "\n";
                    continue;
                }
                auto [name, rest] = file_argument(line.substr(start + first.size()), line);
                auto section = words_of(rest);
                if (section.size() != 1) throw Refused("'" + line + "' is not .lib FILE SECTION");
                text_ += "<lib " + section[0] + ">\n";
                add_deck(resolve(name, includer), false, true, depth + 1);
                text_ += "</lib>\n";
                continue;
            }

            if (low.find("file") != std::string::npos || low.find("d_cosim") != std::string::npos ||
                low.find("sourcepath") != std::string::npos)
                throw Refused("'" + line + "' names a file outside the key");
            if (control && reads_files(first)) throw Refused("'" + line + "' reads or writes outside the key");
            if (control && writes_file(first) && words.size() > 1 && words[1].find('/') != std::string::npos)
                throw Refused("'" + line + "' writes outside the run folder");
            size_t arrow = low.find('>');
            if (control && arrow != std::string::npos) {
                auto target = words_of(low.substr(arrow + 1));
                if (!target.empty() && target[0].find('/') != std::string::npos)
                    throw Refused("'" + line + "' writes outside the run folder");
            }
            text_ += line + "\n";
        }
    }

    void add_init(const std::string& path) {
        text_ += "<init>\n";
        for (const auto& line : lines_of(read_bytes(path))) {
            auto words = words_of(line);
            if (words.empty() || words[0][0] == '*') continue;
            const std::string command = lowered(words[0]);
            if (command == "osdi" && words.size() == 2) {
                text_ += "osdi " + sha256_hex(read_bytes(joined(dir_, words[1]))) + "\n";
                continue;
            }
            std::string low = lowered(line);
            if (command != "set" || low.find("file") != std::string::npos || low.find("sourcepath") != std::string::npos)
                throw Refused("'" + line + "' in .spiceinit");
            text_ += line + "\n";
        }
        text_ += "</init>\n";
    }

    void add(const std::string& text) { text_ += text; }
    const std::string& text() const { return text_; }

private:
    std::string resolve(const std::string& name, const std::string& includer) const {
        if (name[0] == '~' || name.find('$') != std::string::npos)
            throw Refused("include '" + name + "' depends on the environment");
        if (name[0] == '/') {
            if (!is_file(name)) throw Refused("no file " + name);
            return name;
        }
        for (const auto& folder : {dir_, includer})
            if (is_file(folder + "/" + name)) return folder + "/" + name;
        throw Refused("no file " + name + " in " + dir_ + " or " + includer);
    }

    std::string dir_;
    std::string text_;
};

// ngspice itself: the binary, its version, spinit with the code models it loads, and the
// environment variables it reads
std::string find_ngspice() {
    const char* path = std::getenv("PATH");
    std::istringstream folders(path ? path : "");
    std::string folder;
    while (std::getline(folders, folder, ':')) {
        std::string candidate = (folder.empty() ? "." : folder) + "/ngspice";
        if (access(candidate.c_str(), X_OK) == 0) return candidate;
    }
    throw std::runtime_error("no ngspice on PATH");
}

std::string installation_text() {
    std::string binary = fs::canonical(find_ngspice()).string();
    std::string text = "ngspice " + sha256_hex(read_bytes(binary)) + "\n";

    FILE* pipe = popen("ngspice --version 2>&1", "r");
    if (!pipe) throw std::runtime_error("cannot run ngspice --version");
    char buffer[512];
    std::string version;
    while (fgets(buffer, sizeof buffer, pipe)) version += buffer;
    if (pclose(pipe) != 0 || version.find("ngspice") == std::string::npos)
        throw std::runtime_error("ngspice --version failed: " + version);
    text += version;

    const char* scripts = std::getenv("SPICE_SCRIPTS");
    std::string spinit = std::string(scripts ? scripts : folder_of(folder_of(binary)) + "/share/ngspice/scripts") +
                         "/spinit";
    if (is_file(spinit)) {
        std::string init = read_bytes(spinit);
        text += "<spinit>\n" + init + "</spinit>\n";
        for (const auto& line : lines_of(init)) {
            auto words = words_of(line);
            if (words.size() == 2 && (words[0] == "codemodel" || words[0] == "osdi"))
                text += words[1] + " " + (is_file(words[1]) ? sha256_hex(read_bytes(words[1])) : "absent") + "\n";
        }
    } else {
        text += "no spinit\n";
    }

    std::map<std::string, std::string> variables;
    for (char** entry = environ; *entry; ++entry) {
        std::string item = *entry;
        if (item.rfind("SPICE", 0) == 0 || item.rfind("NGSPICE", 0) == 0) {
            auto equals = item.find('=');
            variables[item.substr(0, equals)] = item.substr(equals + 1);
        }
    }
    for (const auto& [name, value] : variables) text += "env " + name + "=" + value + "\n";
    return text;
}

const std::string& installation() {
    static const std::string text = installation_text();
    return text;
}

// run folder contents
struct Stamp {
    long long seconds, nanoseconds, size;
    ino_t inode;
    bool operator!=(const Stamp& other) const {
        return seconds != other.seconds || nanoseconds != other.nanoseconds || size != other.size ||
               inode != other.inode;
    }
};

std::map<std::string, Stamp> stamps(const std::string& dir) {
    std::map<std::string, Stamp> result;
    for (const auto& entry : fs::directory_iterator(dir)) {
        struct stat info;
        if (stat(entry.path().c_str(), &info) != 0 || !S_ISREG(info.st_mode)) continue;
        result[entry.path().filename().string()] = {(long long)info.st_mtim.tv_sec, (long long)info.st_mtim.tv_nsec,
                                                    (long long)info.st_size, info.st_ino};
    }
    return result;
}

class Lock {
public:
    explicit Lock(const std::string& path) {
        fd_ = open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
        if (fd_ < 0) throw std::runtime_error("cannot open lock " + path);
        while (flock(fd_, LOCK_EX) != 0)
            if (errno != EINTR) {
                close(fd_);
                throw std::runtime_error("cannot lock " + path);
            }
    }
    ~Lock() { close(fd_); }
    Lock(const Lock&) = delete;
    Lock& operator=(const Lock&) = delete;

private:
    int fd_ = -1;
};

struct StoredFile {
    std::string name;
    long long size;
    std::string hash;
};

struct Manifest {
    StoredFile log;
    std::vector<StoredFile> files;
};

Manifest read_manifest(const std::string& entry, const std::string& key) {
    std::string path = entry + "/manifest";
    if (!is_file(path)) throw std::runtime_error("garbled ngspice cache entry " + entry + ": no manifest");
    auto lines = lines_of(read_bytes(path));
    auto garbled = [&](const std::string& why) {
        return std::runtime_error("garbled ngspice cache entry " + entry + ": " + why);
    };
    if (lines.size() < 4 || lines[0] != manifest_title) throw garbled("bad title");
    if (lines[1] != "key " + key) throw garbled("key line '" + lines[1] + "'");
    if (lines.back() != "end") throw garbled("no end line");
    Manifest manifest;
    bool has_log = false;
    for (size_t i = 2; i + 1 < lines.size(); ++i) {
        auto words = words_of(lines[i]);
        StoredFile file;
        char* end = nullptr;
        if (words.size() == 3 && words[0] == "log") {
            if (has_log) throw garbled("two log lines");
            file.size = std::strtoll(words[1].c_str(), &end, 10);
            if (*end != '\0' || file.size < 0 || words[2].size() != 64) throw garbled("line '" + lines[i] + "'");
            file.name = "log";
            file.hash = words[2];
            manifest.log = file;
            has_log = true;
        } else if (words.size() == 4 && words[0] == "file") {
            file.size = std::strtoll(words[1].c_str(), &end, 10);
            if (*end != '\0' || file.size < 0 || words[2].size() != 64 || words[3].find('/') != std::string::npos)
                throw garbled("line '" + lines[i] + "'");
            file.hash = words[2];
            file.name = words[3];
            manifest.files.push_back(file);
        } else {
            throw garbled("line '" + lines[i] + "'");
        }
    }
    if (!has_log) throw garbled("no log line");
    return manifest;
}

std::string stored_bytes(const std::string& path, const StoredFile& file, const std::string& entry) {
    if (!is_file(path)) throw std::runtime_error("garbled ngspice cache entry " + entry + ": " + file.name + " is missing");
    std::string bytes = read_bytes(path);
    if ((long long)bytes.size() != file.size || sha256_hex(bytes) != file.hash)
        throw std::runtime_error("garbled ngspice cache entry " + entry + ": " + file.name + " differs from its manifest");
    return bytes;
}

void restore(const std::string& entry, const std::string& key, const std::string& dir, const std::string& log) {
    Manifest manifest = read_manifest(entry, key);

    // every file is checked before any is copied
    std::vector<std::pair<std::string, std::string>> outputs;
    for (const auto& file : manifest.files)
        outputs.emplace_back(file.name, stored_bytes(entry + "/files/" + file.name, file, entry));
    outputs.emplace_back(log, stored_bytes(entry + "/log", manifest.log, entry));
    for (const auto& [name, bytes] : outputs) write_bytes(dir + "/" + name, bytes);
}

void store(const std::string& entry, const std::string& key, const std::string& dir, const std::string& log,
           const std::vector<std::string>& outputs) {
    std::string partial = entry + ".partial";
    fs::remove_all(partial);
    fs::create_directories(partial + "/files");
    std::string manifest = std::string(manifest_title) + "\nkey " + key + "\n";
    std::string bytes = read_bytes(dir + "/" + log);
    write_bytes(partial + "/log", bytes);
    manifest += "log " + std::to_string(bytes.size()) + " " + sha256_hex(bytes) + "\n";
    for (const auto& name : outputs) {
        bytes = read_bytes(dir + "/" + name);
        write_bytes(partial + "/files/" + name, bytes);
        manifest += "file " + std::to_string(bytes.size()) + " " + sha256_hex(bytes) + " " + name + "\n";
    }
    write_bytes(partial + "/manifest", manifest + "end\n");
    fs::rename(partial, entry);
}

}  // namespace

void set_ngspice_cache(const std::string& folder) { cache_folder = folder; }

const std::string& ngspice_cache() { return cache_folder; }

std::string sha256_hex(const std::string& bytes) {
    std::array<uint32_t, 8> state = {0x6a09e667, 0xbb67ae85, 0x3c6ef372, 0xa54ff53a,
                                     0x510e527f, 0x9b05688c, 0x1f83d9ab, 0x5be0cd19};
    const auto* data = reinterpret_cast<const unsigned char*>(bytes.data());
    size_t whole = bytes.size() / 64 * 64;
    for (size_t at = 0; at < whole; at += 64) compress(state, data + at);

    std::vector<unsigned char> tail(data + whole, data + bytes.size());
    tail.push_back(0x80);
    while (tail.size() % 64 != 56) tail.push_back(0);
    uint64_t bits = uint64_t(bytes.size()) * 8;
    for (int shift = 56; shift >= 0; shift -= 8) tail.push_back((bits >> shift) & 0xff);
    for (size_t at = 0; at < tail.size(); at += 64) compress(state, tail.data() + at);

    static const char digits[] = "0123456789abcdef";
    std::string hex;
    for (uint32_t word : state)
        for (int shift = 28; shift >= 0; shift -= 4) hex += digits[(word >> shift) & 0xf];
    return hex;
}

std::string ngspice_cache_key(const std::string& dir, const std::string& deck, std::string* refusal) {
    KeyText key(dir);
    key.add(std::string(manifest_title) + "\n" + installation());
    try {
        std::string init = dir + "/.spiceinit";
        if (is_file(init)) key.add_init(init);
        else key.add("<no init>\n");
        key.add_deck(joined(dir, deck), true, false, 0);
    } catch (const Refused& reason) {
        if (refusal) *refusal = reason.what();
        return "";
    }
    return sha256_hex(key.text());
}

void cached_ngspice_run(const std::string& dir, const std::string& deck, const std::string& log,
                        const std::function<void()>& simulate) {
    if (cache_folder.empty()) {
        ++uncached_runs;
        simulate();
        return;
    }
    std::string refusal;
    std::string key = log.find('/') == std::string::npos ? ngspice_cache_key(dir, deck, &refusal) : "";
    if (key.empty()) {
        std::cerr << "ngspice cache: " << dir << "/" << deck << " runs uncached: "
                  << (refusal.empty() ? "log outside the run folder" : refusal) << "\n";
        ++uncached_runs;
        simulate();
        return;
    }

    fs::create_directories(cache_folder);
    std::string entry = cache_folder + "/" + key;
    Lock lock(entry + ".lock");
    if (fs::exists(entry)) {
        restore(entry, key, dir, log);
        ++restored_runs;
        return;
    }

    auto before = stamps(dir);
    simulate();
    auto after = stamps(dir);
    std::vector<std::string> outputs;
    for (const auto& [name, stamp] : after) {
        if (name == log) continue;
        auto old = before.find(name);
        if (old == before.end() || old->second != stamp) {
            if (name.find_first_of(" \t\n") != std::string::npos) {
                std::cerr << "ngspice cache: " << dir << "/" << deck << " not stored: output '" << name
                          << "' has a space in its name\n";
                ++uncached_runs;
                return;
            }
            outputs.push_back(name);
        }
    }
    store(entry, key, dir, log, outputs);
    ++simulated_runs;
}

NgspiceCacheCounts ngspice_cache_counts() {
    NgspiceCacheCounts counts;
    counts.simulated = simulated_runs;
    counts.restored = restored_runs;
    counts.uncached = uncached_runs;
    return counts;
}

}  // namespace collevel
