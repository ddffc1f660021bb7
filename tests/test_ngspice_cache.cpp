// Tests of the ngspice cache on resistor dividers
#include <filesystem>
#include <string>
#include <sys/wait.h>
#include <unistd.h>

#include "bench/ngspice_cache.hpp"
#include "bench/spice.hpp"
#include "check.hpp"

using namespace collevel;
namespace fs = std::filesystem;

static std::string divider_deck(const std::string& part) {
    return "* divider\n"
           ".include \"" + part + "\"\n"
           "V1 top 0 1\n"
           "R1 top mid 1k\n"
           ".control\nop\nset wr_singlescale\nset wr_vecnames\nwrdata out.txt v(mid) v(top)\n"
           "echo analysis_done\n.endc\n.end\n";
}

static std::string folder(const std::string& root, const std::string& name, const std::string& lower) {
    std::string path = root + "/" + name;
    fs::create_directories(path);
    write_text(path + "/part.sp", "R2 mid 0 " + lower + "\n");
    write_text(path + "/divider.sp", divider_deck("part.sp"));
    return path;
}

static double mid_volts(const std::string& dir) { return read_wrdata(dir + "/out.txt", 1).column("v(mid)")[0]; }

static int entries(const std::string& cache) {
    int count = 0;
    if (!fs::exists(cache)) return 0;
    for (const auto& entry : fs::directory_iterator(cache))
        if (entry.is_directory() && entry.path().extension() != ".partial") ++count;
    return count;
}

int main(int argc, char** argv) {
    std::string root = fs::absolute(argc > 1 ? argv[1] : "build/test_ngspice_cache_run").string();
    fs::remove_all(root);
    fs::create_directories(root);
    std::string cache = root + "/cache";
    set_ngspice_cache(cache);

    // hash known answers
    check("sha256 of nothing",
          sha256_hex("") == "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
    check("sha256 of abc", sha256_hex("abc") == "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    check("sha256 across a block edge",
          sha256_hex("abcdbcdecdefdefgefghfghighijhijkijkljklmklmnlmnomnopnopq") ==
              "248d6a61d20638b8e5c026930c3e6039a33ce45964ff2167f6ecedd419db06c1");
    check("sha256 of a million a", sha256_hex(std::string(1000000, 'a')) ==
                                       "cdc76e5c9914fb9281a1c7e284d73e67f1809a48a497200e046d39ccc7112cd0");

    // same deck in two folders, one by an absolute include and another log name
    std::string first = folder(root, "first", "3k");
    std::string second = folder(root, "second", "3k");
    write_text(second + "/divider.sp", divider_deck(second + "/part.sp"));
    check("same content in two folders gives one key",
          ngspice_cache_key(first, "divider.sp") == ngspice_cache_key(second, "divider.sp") &&
              !ngspice_cache_key(first, "divider.sp").empty());
    run_ngspice(first, "divider.sp", "divider.log");
    run_ngspice(second, "divider.sp", "other.log");
    auto counts = ngspice_cache_counts();
    check("the second folder runs nothing", counts.simulated == 1 && counts.restored == 1 && entries(cache) == 1);
    check("divider output at 0.75 V in both", near(mid_volts(first), 0.75, 1e-9) && near(mid_volts(second), 0.75, 1e-9));
    check("outputs and log are equal",
          read_text(first + "/out.txt") == read_text(second + "/out.txt") &&
              read_text(first + "/divider.log") == read_text(second + "/other.log"));

    // included content in the key
    std::string old_key = ngspice_cache_key(first, "divider.sp");
    write_text(first + "/part.sp", "R2 mid 0 1k\n");
    check("an included file's content changes the key", ngspice_cache_key(first, "divider.sp") != old_key);
    run_ngspice(first, "divider.sp", "divider.log");
    check("the changed divider simulates", ngspice_cache_counts().simulated == 2 && near(mid_volts(first), 0.5, 1e-9));
    write_text(first + "/part.sp", "R2 mid 0 3k\n");
    check("the old content finds the old key", ngspice_cache_key(first, "divider.sp") == old_key);

    write_text(first + "/part.sp", "* the lower resistor\n\nR2 mid 0 3k\n");
    check("a comment in an included file leaves the key", ngspice_cache_key(first, "divider.sp") == old_key);
    std::string titled = read_text(first + "/divider.sp");
    write_text(first + "/divider.sp", "* another title" + titled.substr(titled.find('\n')));
    check("the deck's title is in the key", ngspice_cache_key(first, "divider.sp") != old_key);
    write_text(first + "/divider.sp", titled);
    write_text(first + "/part.sp", "R2 mid 0 3k\n");

    // working folder ahead of the deck's own folder, as ngspice looks
    std::string decks = root + "/decks";
    fs::create_directories(decks);
    write_text(decks + "/divider.sp", divider_deck("part.sp"));
    write_text(decks + "/part.sp", "R2 mid 0 7k\n");
    std::string lookup = folder(root, "lookup", "3k");
    std::string with_local = ngspice_cache_key(lookup, decks + "/divider.sp");
    write_text(decks + "/part.sp", "R2 mid 0 9k\n");
    check("a relative include is read from the working folder first",
          ngspice_cache_key(lookup, decks + "/divider.sp") == with_local);
    fs::remove(lookup + "/part.sp");
    std::string from_decks = ngspice_cache_key(lookup, decks + "/divider.sp");
    write_text(decks + "/part.sp", "R2 mid 0 7k\n");
    check("then from the deck's folder", !from_decks.empty() && ngspice_cache_key(lookup, decks + "/divider.sp") != from_decks);

    // the key covers .spiceinit, which run_ngspice writes
    std::string init_key = ngspice_cache_key(first, "divider.sp");
    write_text(first + "/.spiceinit", "set num_threads=2\n");
    check(".spiceinit is in the key", ngspice_cache_key(first, "divider.sp") != init_key);
    fs::remove(first + "/.spiceinit");

    // forms outside the key are refused and run uncached
    std::string refused = folder(root, "refused", "3k");
    std::string reason;
    write_text(refused + "/sourced.sp", divider_deck("part.sp") + "");
    write_text(refused + "/sourced.sp", "* sourced\n.include part.sp\nV1 top 0 1\nR1 top mid 1k\n"
                                        ".control\nsource more.sp\nop\n.endc\n.end\n");
    check("source is refused", ngspice_cache_key(refused, "sourced.sp", &reason).empty() &&
                                   reason.find("source more.sp") != std::string::npos);
    write_text(refused + "/pwl.sp", "* file source\nV1 top 0 PWL file=\"wave.txt\"\n.end\n");
    check("a file= argument is refused", ngspice_cache_key(refused, "pwl.sp").empty());
    write_text(refused + "/missing.sp", "* missing\n.include nothere.sp\n.end\n");
    check("a missing include is refused", ngspice_cache_key(refused, "missing.sp").empty());
    write_text(refused + "/lib.sp", "* lib\n.lib models\n.end\n");
    check("a bare .lib in the deck is refused", ngspice_cache_key(refused, "lib.sp").empty());
    write_text(refused + "/library.sp", "* library\n.lib part.sp typical\n.end\n");
    check(".lib FILE SECTION is keyed", !ngspice_cache_key(refused, "library.sp").empty());
    fs::create_directories(refused + "/sub");
    std::string away = divider_deck("part.sp");
    away.replace(away.find("wrdata out.txt"), 14, "wrdata sub/out.txt");
    write_text(refused + "/away.sp", away);
    check("a write into another folder is refused", ngspice_cache_key(refused, "away.sp").empty());
    int stored = entries(cache);
    run_ngspice(refused, "away.sp", "away.log");
    check("a refused deck runs uncached", ngspice_cache_counts().uncached == 1 && entries(cache) == stored &&
                                               near(read_wrdata(refused + "/sub/out.txt", 1).column("v(mid)")[0], 0.75, 1e-9));

    // a failed run is not stored
    std::string failing = folder(root, "failing", "3k");
    std::string unfinished = divider_deck("part.sp");
    unfinished.erase(unfinished.find("echo analysis_done\n"), 19);
    write_text(failing + "/divider.sp", unfinished);
    counts = ngspice_cache_counts();
    check("a run that never finishes throws", throws([&] { run_ngspice(failing, "divider.sp", "divider.log"); }, "never finished"));
    check("and leaves no entry", entries(cache) == stored && ngspice_cache_counts().simulated == counts.simulated);
    check("and throws again", throws([&] { run_ngspice(failing, "divider.sp", "divider.log"); }, "never finished"));
    write_text(failing + "/divider.sp", "* broken\n.include part.sp\nX1 top mid nosuch\n.control\nop\necho analysis_done\n.endc\n.end\n");
    check("an ngspice error throws and is not stored",
          throws([&] { run_ngspice(failing, "divider.sp", "divider.log"); }, "ngspice failed") &&
              entries(cache) == stored);
    write_text(failing + "/divider.sp", "* broken\n.include part.sp\nV1 top 0 1\nR1 top mid\n.control\nop\n"
                                        "echo analysis_done\n.endc\n.end\n");
    check("a resistor line without a value throws and is not stored",
          throws([&] { run_ngspice(failing, "divider.sp", "divider.log"); }, "instance line, ignored") &&
              entries(cache) == stored);

    // garbled entries
    std::string entry = cache + "/" + old_key;
    std::string manifest = read_text(entry + "/manifest");
    std::string output = read_text(entry + "/files/out.txt");
    std::string third = folder(root, "third", "3k");
    auto garbled = [&] { return throws([&] { run_ngspice(third, "divider.sp", "divider.log"); }, "garbled"); };
    fs::remove(entry + "/files/out.txt");
    check("a missing output throws", garbled());
    check("and writes nothing", !fs::exists(third + "/out.txt") && !fs::exists(third + "/divider.log"));
    std::string changed = output;
    changed[changed.size() - 2] = changed[changed.size() - 2] == '1' ? '2' : '1';
    write_text(entry + "/files/out.txt", changed);
    check("a changed output throws", garbled());
    write_text(entry + "/files/out.txt", output);
    write_text(entry + "/manifest", manifest.substr(0, manifest.size() - 4));
    check("a manifest without its end throws", garbled());
    write_text(entry + "/manifest", "collevel ngspice cache 0" + manifest.substr(manifest.find('\n')));
    check("a manifest of another format throws", garbled());
    fs::remove(entry + "/manifest");
    check("an entry without a manifest throws", garbled());
    write_text(entry + "/manifest", manifest);
    run_ngspice(third, "divider.sp", "divider.log");
    check("the mended entry is read", near(mid_volts(third), 0.75, 1e-9));

    // two processes at once simulate once
    std::string slow = "* slow divider\n.include part.sp\nV1 top 0 PULSE(0 1 0 1n 1n 1m 2m)\nR1 top mid 1k\n"
                       "C1 mid 0 1n\n.control\ntran 10n 200u 0 10n\nset wr_singlescale\nset wr_vecnames\n"
                       "wrdata out.txt v(mid) v(top)\necho analysis_done\n.endc\n.end\n";
    int start[2];
    if (pipe(start) != 0) return 1;
    std::vector<pid_t> children;
    for (const char* name : {"race_a", "race_b"}) {
        std::string dir = folder(root, name, "3k");
        write_text(dir + "/slow.sp", slow);
        pid_t child = fork();
        if (child == 0) {
            close(start[1]);
            char byte;
            if (read(start[0], &byte, 1) != 0) _exit(90);
            try {
                auto before = ngspice_cache_counts();
                run_ngspice(dir, "slow.sp", "slow.log");
                auto after = ngspice_cache_counts();
                _exit(10 * (after.simulated - before.simulated) + (after.restored - before.restored));
            } catch (...) {
                _exit(91);
            }
        }
        children.push_back(child);
    }
    close(start[0]);
    close(start[1]);
    int simulations = 0, restores = 0;
    bool clean = true;
    for (pid_t child : children) {
        int status = 0;
        waitpid(child, &status, 0);
        if (!WIFEXITED(status) || WEXITSTATUS(status) > 11) clean = false;
        simulations += WEXITSTATUS(status) / 10;
        restores += WEXITSTATUS(status) % 10;
    }
    check("two processes at once simulate once", clean && simulations == 1 && restores == 1);
    check("and read equal outputs", fs::exists(root + "/race_a/out.txt") &&
                                        read_text(root + "/race_a/out.txt") == read_text(root + "/race_b/out.txt"));

    // without a cache folder nothing is stored
    set_ngspice_cache("");
    stored = entries(cache);
    std::string plain = folder(root, "plain", "3k");
    run_ngspice(plain, "divider.sp", "divider.log");
    check("no cache folder, no entry", entries(cache) == stored && near(mid_volts(plain), 0.75, 1e-9));

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
