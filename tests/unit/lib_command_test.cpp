// ============================================================================
// lib_command_test.cpp   avid lib on bad input, failed and interrupted runs
// ============================================================================
#include <gtest/gtest.h>

#include <fcntl.h>
#include <signal.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <chrono>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <string>
#include <thread>
#include <vector>

#include "charlib/characterise.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace avid;
using namespace avid_test;

namespace {

// Behavioural cells that ngspice runs in a second on an empty model file.
// The output swings through 10 kohm, so the tables hold finite slews.
const std::string kInverter = ".subckt inv_1 A VGND VNB VPB VPWR Y\n"
                              "B1 n VGND V = V(VPWR,VGND)/(1+exp(20*(V(A,VGND)-V(VPWR,VGND)/2)))\n"
                              "R1 n Y 10k\n"
                              ".ends\n";

const std::string kNand = ".subckt nand2_1 A B VGND VNB VPB VPWR Y\n"
                          "B1 n VGND V = V(VPWR,VGND)*(1-1/(1+exp(-20*(V(A,VGND)-V(VPWR,VGND)/2)))"
                          "/(1+exp(-20*(V(B,VGND)-V(VPWR,VGND)/2))))\n"
                          "R1 n Y 10k\n"
                          ".ends\n";

// inv_1 with a ladder of RC sections on its output, so that each ngspice
// run lasts minutes, far longer than the test waits for avid to stop.
std::string slow_inverter() {
    std::ostringstream text;
    text << ".subckt inv_1 A VGND VNB VPB VPWR Y\n"
         << "B1 n VGND V = V(VPWR,VGND)/(1+exp(20*(V(A,VGND)-V(VPWR,VGND)/2)))\n"
         << "R1 n Y 10k\n";
    for (int section = 0; section < 30000; ++section)
        text << "Rl" << section << " " << (section ? "l" + std::to_string(section - 1) : "Y") << " l" << section
             << " 1\nCl" << section << " l" << section << " VGND 1f\n";
    text << ".ends\n";
    return text.str();
}

std::string replaced(std::string text, const std::string &from, const std::string &to) {
    auto at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("'" + from + "' not in the text");
    return text.replace(at, from.size(), to);
}

// A folder of cells, LEF views, netlists and a model file with tt and ss.
struct LibTree {
    ScratchDir scratch{"libtree"};
    fs::path root = scratch.path();

    LibTree() {
        for (const char *folder : {"cells", "built", "extracted", "out"})
            fs::create_directories(root / folder);
        std::ofstream(root / "models.spice") << "* empty corners\n.lib tt\n.endl tt\n.lib ss\n.endl ss\n";
    }

    // the library's cell, its function replaced where asked
    void cell(const std::string &name, const std::string &netlist, const std::string &function = "") {
        std::string text = contents(kSource + "/cells/" + name + ".cell");
        if (!function.empty())
            text = text.substr(0, text.find("[function]")) + "[function]\nY = \"" + function + "\"\n";
        std::ofstream(root / "cells" / (name + ".cell")) << text;
        std::ofstream(root / "built" / (name + ".lef")) << "MACRO " << name << "\n  SIZE 1.92 BY 4.07 ;\nEND " << name
                                                        << "\n";
        std::ofstream(root / "extracted" / (name + ".spice")) << netlist;
    }

    std::string folders(const std::string &extracted = "extracted", const std::string &models = "models.spice") const {
        return " --cells '" + (root / "cells").string() + "' --built '" + (root / "built").string() +
               "' --extracted '" + (root / extracted).string() + "' --models '" + (root / models).string() +
               "' --out '" + (root / "out").string() + "'";
    }

    Outcome lib(const std::string &arguments, const std::string &extracted = "extracted",
                const std::string &models = "models.spice") const {
        fs::path log = root / "lib.log";
        int status = run_avid("lib " + arguments + folders(extracted, models), log);
        return {status, contents(log)};
    }

    // A run that must fail, with each part in its output and no Liberty
    // file, whole or partial, left in the output folder.
    void refused(const Outcome &run, std::initializer_list<std::string> parts) const {
        EXPECT_NE(run.status, 0) << run.log;
        for (const auto &part : parts)
            EXPECT_NE(run.log.find(part), std::string::npos) << part << " in: " << run.log;
        for (const auto &entry : fs::directory_iterator(root / "out")) {
            auto extension = entry.path().extension();
            EXPECT_TRUE(extension != ".lib" && extension != ".partial") << entry.path();
        }
    }

    fs::path liberty(const std::string &corner = "tt_025C_3v30") const {
        return root / "out" / ("avid_hv__" + corner + ".lib");
    }
};

std::size_t count(const std::string &text, const std::string &part) {
    std::size_t found = 0;
    for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++found;
    return found;
}

#define EXPECT_SAYS(outcome, part) EXPECT_NE((outcome).log.find(part), std::string::npos) << (outcome).log

} // namespace

// ---- files the run reads -------------------------------------------------------

TEST(LibCommand, MissingNetlistNamesCellAndCorner) {
    LibTree tree;
    tree.cell("inv_1", kInverter);
    fs::remove(tree.root / "extracted" / "inv_1.spice");
    Outcome run = tree.lib("tt");
    tree.refused(run, {"inv_1 at tt_025C_3v30", "inv_1.spice is missing"});
}

TEST(LibCommand, UnknownCornerRefused) {
    ScratchDir scratch("libcorner");
    fs::path log = scratch.path() / "lib.log";
    int status = run_avid("lib nokit_corner --out '" + (scratch.path() / "out").string() + "'", log);
    EXPECT_NE(status, 0);
    EXPECT_NE(contents(log).find("no corner nokit_corner"), std::string::npos) << contents(log);
}

TEST(LibCommand, CleanRunWritesTheLiberty) {
    LibTree tree;
    tree.cell("inv_1", kInverter);
    tree.cell("nand2_1", kNand);
    Outcome run = tree.lib("tt -j 2");
    ASSERT_EQ(run.status, 0) << run.log;
    std::string liberty = contents(tree.liberty());
    EXPECT_EQ(count(liberty, "cell (\"inv_1\")"), 1u);
    EXPECT_EQ(count(liberty, "cell (\"nand2_1\")"), 1u);
}

// ---- netlist ports ---------------------------------------------------------------

TEST(LibCommand, NetlistPortsInAnotherOrderRefused) {
    LibTree tree;
    tree.cell("nand2_1", replaced(kNand, "nand2_1 A B", "nand2_1 B A"));
    Outcome run = tree.lib("tt -j 1");
    tree.refused(run, {"extracted/nand2_1.spice", "B A VGND VNB VPB VPWR Y", "A B VGND VNB VPB VPWR Y"});
    EXPECT_EQ(run.log.find("1 of 1"), std::string::npos) << "ngspice ran: " << run.log;
    EXPECT_FALSE(fs::exists(tree.liberty()));
}

TEST(LibCommand, InputAndOutputSwappedRefused) {
    LibTree tree;
    tree.cell("inv_1", replaced(kInverter, "inv_1 A VGND VNB VPB VPWR Y", "inv_1 Y VGND VNB VPB VPWR A"));
    Outcome run = tree.lib("tt -j 1");
    tree.refused(run, {"Y VGND VNB VPB VPWR A", "A VGND VNB VPB VPWR Y"});
}

TEST(LibCommand, NetlistWithoutTheCellRefused) {
    LibTree tree;
    tree.cell("inv_1", replaced(kInverter, ".subckt inv_1", ".subckt inv_2"));
    Outcome run = tree.lib("tt -j 1");
    tree.refused(run, {"no .subckt inv_1"});
}

TEST(SubcktPorts, ContinuationLinesAndCase) {
    ScratchDir scratch("ports");
    const std::vector<std::string> want = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
    auto ports = [&](const std::string &text, const std::string &cell = "inv_1") {
        std::ofstream(scratch.path() / "a.spice") << text;
        return subckt_ports((scratch.path() / "a.spice").string(), cell);
    };
    EXPECT_EQ(ports("* x\n.SUBCKT inv_1 A VGND\n+ VNB VPB\n+VPWR Y\nR1 A Y 1\n.ends\n"), want);
    EXPECT_EQ(ports(".subckt INV_1 A VGND VNB\n* comment\n\n+ VPB VPWR Y\n.ends\n"), want);
    EXPECT_EQ(ports(".subckt inv_1 A VGND VNB VPB VPWR Y params: w=1 ; inline\n.ends\n"), want);
    EXPECT_EQ(ports(".subckt inv_1 A VGND VNB VPB VPWR Y $ inline\n.ends\n"), want);
    EXPECT_EQ(ports(".subckt inv_1 A VGND VNB VPB VPWR Y l=0.5\n.ends\n"), want);
    EXPECT_THROW(ports(".subckt inv_1 A Y\n.ends\n", "nand2_1"), CharacteriseError);
    EXPECT_THROW(subckt_ports((scratch.path() / "missing.spice").string(), "inv_1"), CharacteriseError);
}

TEST(LibCommand, PortNamesInAnotherCaseAccepted) {
    LibTree tree;
    tree.cell("inv_1", replaced(kInverter, "inv_1 A VGND VNB VPB VPWR Y", "INV_1 a vgnd vnb vpb vpwr y"));
    Outcome run = tree.lib("tt -j 1");
    EXPECT_EQ(run.status, 0) << run.log;
}

TEST(LibCommand, LibertyPathThatIsAFolderRefusedBeforeAnyRename) {
    LibTree tree;
    tree.cell("inv_1", kInverter);
    const std::string earlier = "/* an earlier run's Liberty */\n";
    std::ofstream(tree.liberty("tt_025C_3v30")) << earlier;
    fs::create_directories(tree.liberty("ss_100C_3v00"));
    Outcome run = tree.lib("tt ss -j 2");
    EXPECT_NE(run.status, 0) << run.log;
    EXPECT_SAYS(run, "avid_hv__ss_100C_3v00.lib: not a file");
    EXPECT_EQ(contents(tree.liberty("tt_025C_3v30")), earlier);
    for (const auto &entry : fs::directory_iterator(tree.root / "out"))
        EXPECT_NE(entry.path().extension(), ".partial") << entry.path();
}

// ---- corners -----------------------------------------------------------------------

TEST(Corners, NamedTwiceRunOnce) {
    auto corners = read_corners(kSource + "/signoff/avid_hv.limits.toml", {"tt", "tt_025C_3v30", "ss", "tt"});
    ASSERT_EQ(corners.size(), 2u);
    EXPECT_EQ(corners[0].name, "tt_025C_3v30");
    EXPECT_EQ(corners[1].name, "ss_100C_3v00");
}

TEST(LibCommand, CornerNamedTwiceWrittenOnce) {
    LibTree tree;
    tree.cell("inv_1", kInverter);
    Outcome run = tree.lib("tt tt_025C_3v30 -j 1");
    ASSERT_EQ(run.status, 0) << run.log;
    EXPECT_EQ(count(contents(tree.liberty()), "cell (\"inv_1\")"), 1u);
}

TEST(LibCommand, CornerNamedTwiceOnTwoWorkers) {
    LibTree tree;
    tree.cell("inv_1", kInverter);
    Outcome run = tree.lib("tt tt -j 2");
    ASSERT_EQ(run.status, 0) << run.log;
    EXPECT_SAYS(run, "1 runs on 1 workers");
    EXPECT_EQ(count(contents(tree.liberty()), "cell (\"inv_1\")"), 1u);
}

// ---- worker count ----------------------------------------------------------------------

TEST(LibCommand, WorkersPastTheLimitRefused) {
    LibTree tree;
    tree.cell("inv_1", kInverter);
    for (const char *jobs : {"100000", "1025", "99999999999", "0", "-3", "2x"}) {
        Outcome run = tree.lib(std::string("tt -j ") + jobs);
        tree.refused(run, {std::string("-j ") + jobs, "legal range: 1 to 1024"});
        EXPECT_EQ(run.log.find("stoi"), std::string::npos) << run.log;
        EXPECT_FALSE(fs::exists(tree.root / "out" / "work")) << jobs << " started a run";
    }
}

TEST(LibCommand, WorkersCappedAtTheRuns) {
    LibTree tree;
    tree.cell("inv_1", kInverter);
    Outcome run = tree.lib("tt ss -j 1024");
    ASSERT_EQ(run.status, 0) << run.log;
    EXPECT_SAYS(run, "2 runs on 2 workers");
}

// ---- failed runs --------------------------------------------------------------------

TEST(LibCommand, FailedRunKeepsTheEarlierLiberty) {
    LibTree tree;
    tree.cell("inv_1", kInverter);
    const std::string earlier = "/* an earlier run's Liberty */\n";
    std::ofstream(tree.liberty()) << earlier;

    // before any simulation (a mistyped --extracted), then in ngspice
    Outcome typo = tree.lib("tt -j 1", "extracetd");
    EXPECT_NE(typo.status, 0) << typo.log;
    EXPECT_EQ(contents(tree.liberty()), earlier);

    tree.cell("inv_1", replaced(kInverter, "R1 n Y 10k", "Xbad Y n no_such_device"));
    Outcome broken = tree.lib("tt -j 1");
    EXPECT_NE(broken.status, 0) << broken.log;
    EXPECT_EQ(contents(tree.liberty()), earlier);
    for (const auto &entry : fs::directory_iterator(tree.root / "out"))
        EXPECT_NE(entry.path().extension(), ".partial") << entry.path();
}

TEST(LibCommand, FailedCornerWritesNoCorner) {
    LibTree tree;
    tree.cell("inv_1", kInverter);
    std::ofstream(tree.root / "models.spice") << "* tt only\n.lib tt\n.endl tt\n";
    Outcome run = tree.lib("tt ss -j 1");
    tree.refused(run, {});
}

TEST(LibCommand, NgspiceErrorNamesRunFolder) {
    LibTree tree;
    tree.cell("inv_1", ".subckt inv_1 A VGND VNB VPB VPWR Y\nXbad Y A VGND VNB no_such_device\n.ends\n");
    Outcome run = tree.lib("tt -j 1");
    tree.refused(run, {"inv_1 at tt_025C_3v30 (run folder"});
}

// ---- model file --------------------------------------------------------------------------

TEST(LibCommand, ModelsFolderRefused) {
    LibTree tree;
    tree.cell("inv_1", kInverter);
    fs::create_directories(tree.root / "models");
    Outcome run = tree.lib("tt -j 1", "extracted", "models");
    tree.refused(run, {"models: a folder, not a model file"});
    EXPECT_FALSE(fs::exists(tree.root / "out" / "work")) << run.log;
}

TEST(LibCommand, NgspiceOwnErrorLineQuoted) {
    LibTree tree;
    tree.cell("inv_1", kInverter);
    std::ofstream(tree.root / "models.spice") << "* ss only\n.lib ss\n.endl ss\n";
    Outcome run = tree.lib("tt -j 1");
    tree.refused(run, {"section definition tt not found"});
}

// ---- functions against the transistors -----------------------------------------------------

TEST(LibCommand, FunctionTheCellDoesNotDoIsNamed) {
    struct Case {
        std::string cell, netlist, function, says;
    };
    for (const Case &c : {Case{"inv_1", kInverter, "A", "at A=0 Y is high (3.30 V), where Y = A gives low"},
                          Case{"nand2_1", kNand, "!(A|B)", "at A=1 B=0 Y is high (3.30 V), where Y = !(A|B) gives low"},
                          Case{"nand2_1", kNand, "!A", "at A=1 B=0 Y is high (3.30 V), where Y = !A gives low"}}) {
        LibTree tree;
        tree.cell(c.cell, c.netlist, c.function);
        Outcome run = tree.lib("tt -j 1");
        tree.refused(run, {c.cell + " at tt_025C_3v30", c.says});
    }
}

TEST(LibCommand, OutputThatNeverSwitchesFails) {
    LibTree tree;
    tree.cell("inv_1", ".subckt inv_1 A VGND VNB VPB VPWR Y\nR1 Y VGND 1k\nR2 A VGND 1meg\n.ends\n");
    Outcome run = tree.lib("tt -j 1");
    tree.refused(run,
                 {"inv_1 at tt_025C_3v30 (run folder", "at A=0 Y is low (0.00 V), where Y = !A gives high"});
}

// ---- interrupts ----------------------------------------------------------------------------

namespace {

// Processes whose parent is one of parents, found in /proc.
std::set<pid_t> children_of(const std::set<pid_t> &parents) {
    std::set<pid_t> found;
    for (const auto &entry : fs::directory_iterator("/proc")) {
        std::string name = entry.path().filename().string();
        if (name.find_first_not_of("0123456789") != std::string::npos)
            continue;
        std::string stat = contents(entry.path() / "stat");
        auto close = stat.rfind(')');
        if (close == std::string::npos)
            continue;
        std::istringstream rest(stat.substr(close + 1));
        char state = 0;
        pid_t parent = 0;
        rest >> state >> parent;
        if (state != 'Z' && parents.count(parent))
            found.insert(std::stoi(name));
    }
    return found;
}

std::set<pid_t> descendants(pid_t root) {
    std::set<pid_t> all, layer = {root};
    while (!layer.empty()) {
        layer = children_of(layer);
        all.insert(layer.begin(), layer.end());
    }
    return all;
}

// A process as first seen, its start time (field 22 of its stat line)
// telling it apart from a later process that reuses the id.
struct Seen {
    pid_t pid;
    std::string start;
};

std::vector<std::string> stat_fields(pid_t pid) {
    std::string stat = contents("/proc/" + std::to_string(pid) + "/stat");
    auto close = stat.rfind(')');
    std::vector<std::string> fields;
    if (close == std::string::npos)
        return fields;
    std::istringstream rest(stat.substr(close + 1));
    fields = {"pid", "comm"};
    for (std::string field; rest >> field;)
        fields.push_back(field);
    return fields;
}

Seen seen(pid_t pid) {
    auto fields = stat_fields(pid);
    return {pid, fields.size() > 21 ? fields[21] : ""};
}

// the same process, not a zombie
bool alive(const Seen &process) {
    auto fields = stat_fields(process.pid);
    return fields.size() > 21 && fields[21] == process.start && fields[2] != "Z";
}

void stop(const Seen &process) {
    if (alive(process))
        kill(process.pid, SIGKILL);
}

// avid lib started in its own process group, its output in log
pid_t start_avid(const std::vector<std::string> &arguments, const fs::path &log) {
    pid_t pid = fork();
    if (pid == 0) {
        setpgid(0, 0);
        int out = open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        dup2(out, 1);
        dup2(out, 2);
        if (chdir(kSource.c_str()) != 0)
            _exit(126);
        std::vector<char *> argv = {const_cast<char *>(kAvid.c_str())};
        for (const auto &argument : arguments)
            argv.push_back(const_cast<char *>(argument.c_str()));
        argv.push_back(nullptr);
        execv(kAvid.c_str(), argv.data());
        _exit(127);
    }
    setpgid(pid, pid);
    return pid;
}

enum class Target { Process, Group };

void interrupt_test(Target target) {
    LibTree tree;
    tree.cell("inv_1", slow_inverter());
    fs::path log = tree.root / "lib.log";
    pid_t avid = start_avid({"lib", "tt", "ss", "-j", "1", "--cells", (tree.root / "cells").string(), "--built",
                             (tree.root / "built").string(), "--extracted", (tree.root / "extracted").string(),
                             "--models", (tree.root / "models.spice").string(), "--out",
                             (tree.root / "out").string()},
                            log);
    ASSERT_GT(avid, 0);

    // the first ngspice run, polled at most 400 times
    std::vector<Seen> running;
    for (int poll = 0; poll < 400 && running.empty(); ++poll) {
        std::this_thread::sleep_for(std::chrono::milliseconds(50));
        for (pid_t pid : descendants(avid))
            if (contents("/proc/" + std::to_string(pid) + "/comm").rfind("ngspice", 0) == 0)
                running.push_back(seen(pid));
    }
    bool started = !running.empty();

    kill(target == Target::Process ? avid : -avid, SIGINT);

    // avid's exit, polled at most 100 times (5 s, against minutes a run)
    int raw = 0;
    pid_t ended = 0;
    for (int poll = 0; poll < 100 && ended == 0; ++poll) {
        std::this_thread::sleep_for(std::chrono::milliseconds(50));
        ended = waitpid(avid, &raw, WNOHANG);
    }
    if (ended == 0) {
        for (pid_t pid : descendants(avid))
            kill(pid, SIGKILL);
        kill(avid, SIGKILL);
        waitpid(avid, &raw, 0);
        for (const Seen &process : running)
            stop(process);
        FAIL() << "avid did not stop within 5 s of SIGINT: " << contents(log);
    }
    ASSERT_TRUE(started) << "no ngspice run seen: " << contents(log);

    std::string text = contents(log);
    EXPECT_TRUE(WIFEXITED(raw) && WEXITSTATUS(raw) == 130) << "status " << raw << ": " << text;
    EXPECT_NE(text.find("interrupted"), std::string::npos) << text;
    EXPECT_EQ(text.find(" done,"), std::string::npos) << "a run went on: " << text;
    EXPECT_FALSE(fs::exists(tree.liberty("tt_025C_3v30")));
    EXPECT_FALSE(fs::exists(tree.liberty("ss_100C_3v00")));

    // reparented children are reaped by init, polled at most 100 times
    std::vector<Seen> left = running;
    for (int poll = 0; poll < 100 && !left.empty(); ++poll) {
        std::this_thread::sleep_for(std::chrono::milliseconds(20));
        std::vector<Seen> still;
        for (const Seen &process : left)
            if (alive(process))
                still.push_back(process);
        left = still;
    }
    for (const Seen &process : left) {
        ADD_FAILURE() << "ngspice " << process.pid << " left running";
        stop(process);
    }
}

} // namespace

TEST(LibInterrupt, SigintToAvidStopsEveryRun) { interrupt_test(Target::Process); }

TEST(LibInterrupt, SigintToTheGroupStopsEveryRun) { interrupt_test(Target::Group); }
