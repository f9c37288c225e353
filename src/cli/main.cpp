#include <chrono>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "compact/graph.hpp"
#include "geom/coord.hpp"
#include "io/error.hpp"
#include "io/gds.hpp"
#include "io/lay.hpp"
#include "io/lef.hpp"
#include "io/mag.hpp"
#include "io/output.hpp"
#include "io/rules.hpp"
#include "retarget/retarget.hpp"

#ifndef VR_VERSION
#error "VR_VERSION must be defined by the build"
#endif

namespace {

const char* kUsage =
    "usage: viaretarget retarget CELL.lay CELL.cdl --name NAME --template T [--table FILE] [--out DIR] "
    "[--rules FILE] [--templates DIR] [--verbose] | viaretarget write CELL.lay [--out DIR] [--rules FILE] [--templates DIR] | "
    "viaretarget site TEMPLATE.tmpl [--out FILE] | "
    "viaretarget rules [--rules FILE] | viaretarget version";

struct UsageError {
    std::string what;
};

// Splits args into positionals and --options (each taking one value).
void parseArgs(const std::vector<std::string>& args, const std::vector<std::string>& allowed,
               std::vector<std::string>& positional, std::map<std::string, std::string>& options) {
    for (std::size_t i = 0; i < args.size(); ++i) {
        const std::string& a = args[i];
        if (a.size() > 1 && a[0] == '-') {
            bool ok = false;
            for (const std::string& o : allowed) ok = ok || a == o;
            if (!ok) throw UsageError{"unknown option '" + a + "'"};
            if (i + 1 >= args.size()) throw UsageError{"option " + a + " needs a value"};
            if (options.count(a)) throw UsageError{"option " + a + " given twice"};
            options[a] = args[++i];
        } else {
            positional.push_back(a);
        }
    }
}

std::string option(const std::map<std::string, std::string>& options, const std::string& name,
                   const std::string& fallback) {
    auto it = options.find(name);
    return it == options.end() ? fallback : it->second;
}

int cmdWrite(const std::vector<std::string>& args) {
    std::vector<std::string> pos;
    std::map<std::string, std::string> opt;
    parseArgs(args, {"--out", "--rules", "--templates"}, pos, opt);
    if (pos.size() != 1) throw UsageError{"write takes one CELL.lay"};
    const std::string layPath = pos[0];
    const std::string outDir = option(opt, "--out", "build");
    const vr::Rules rules = vr::readRules(option(opt, "--rules", "tech/sky130A.rules"));
    const vr::Cell cell = vr::drawTemplate(vr::readLay(layPath, option(opt, "--templates", "tech/templates")));
    const std::string command = "viaretarget write " + std::filesystem::path(layPath).filename().string();
    const std::string gds = vr::writeGds(cell, rules);
    const std::string lef = vr::writeLef(cell, command);
    const std::string mag = vr::writeMag(cell, rules, command);
    const std::string base = outDir + "/" + cell.lib;
    vr::writeFiles({{base + "/gds/" + cell.name + ".gds", gds},
                    {base + "/lef/" + cell.name + ".lef", lef},
                    {base + "/mag/" + cell.name + ".mag", mag}});
    return 0;
}

int cmdRetarget(const std::vector<std::string>& args) {
    std::vector<std::string> pos;
    std::map<std::string, std::string> opt;
    std::vector<std::string> rest;
    bool verbose = false;
    for (const std::string& a : args) {
        if (a == "--verbose") verbose = true;
        else rest.push_back(a);
    }
    parseArgs(rest, {"--name", "--template", "--table", "--out", "--rules", "--templates"}, pos, opt);
    if (pos.size() != 2) throw UsageError{"retarget takes CELL.lay and CELL.cdl"};
    if (!opt.count("--name") || !opt.count("--template")) throw UsageError{"retarget needs --name and --template"};
    const auto start = std::chrono::steady_clock::now();
    vr::RetargetOptions o;
    o.lay = pos[0];
    o.cdl = pos[1];
    o.name = opt["--name"];
    o.templateName = opt["--template"];
    o.verbose = verbose;
    o.table = option(opt, "--table", o.table);
    o.out = option(opt, "--out", o.out);
    o.rules = option(opt, "--rules", o.rules);
    o.templates = option(opt, "--templates", o.templates);
    o.command = "viaretarget retarget " + o.lay + " " + o.cdl + " --name " + o.name + " --template " + o.templateName +
                " --table " + o.table;
    vr::RetargetResult r;
    try {
        r = vr::retarget(o);
    } catch (const vr::CompactError& e) {
        std::cerr << "viaretarget: " << o.lay << ": " << e.what() << "\n";
        return 2;
    }
    vr::writeFiles(r.files);
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    char line[64];
    std::snprintf(line, sizeof line, "%.3f", seconds);
    std::cout << o.name << ": " << vr::formatNmAsUm(r.width) << " um wide, " << r.plansTried << " plans tried, "
              << r.plan << ", " << line << " s\n";
    return 0;
}

int cmdSite(const std::vector<std::string>& args) {
    std::vector<std::string> pos;
    std::map<std::string, std::string> opt;
    parseArgs(args, {"--out"}, pos, opt);
    if (pos.size() != 1) throw UsageError{"site takes one TEMPLATE.tmpl"};
    const vr::Template t = vr::readTemplate(pos[0]);
    const std::string command = "viaretarget site " + std::filesystem::path(pos[0]).filename().string();
    const std::string out = option(opt, "--out", "build/lef/" + t.siteName + ".lef");
    vr::writeFiles({{out, vr::writeSiteLef(t, command)}});
    return 0;
}

int cmdRules(const std::vector<std::string>& args) {
    std::vector<std::string> pos;
    std::map<std::string, std::string> opt;
    parseArgs(args, {"--rules"}, pos, opt);
    if (!pos.empty()) throw UsageError{"rules takes no argument '" + pos[0] + "'"};
    const vr::Rules rules = vr::readRules(option(opt, "--rules", "tech/sky130A.rules"));
    for (const vr::LayerRow& r : rules.layers())
        std::cout << "layer " << r.name << " " << r.purpose << " " << r.gdsLayer << " " << r.gdsDatatype << " "
                  << r.source << "\n";
    for (const vr::RuleRow& r : rules.rules()) std::cout << vr::formatRuleRow(r) << "\n";
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    try {
        if (args.empty()) throw UsageError{"no command"};
        const std::string cmd = args[0];
        std::vector<std::string> rest(args.begin() + 1, args.end());
        if (cmd == "write") return cmdWrite(rest);
        if (cmd == "retarget") return cmdRetarget(rest);
        if (cmd == "rules") return cmdRules(rest);
        if (cmd == "site") return cmdSite(rest);
        if (cmd == "version") {
            if (!rest.empty()) throw UsageError{"version takes no argument"};
            std::cout << "viaretarget " << VR_VERSION << "\n";
            return 0;
        }
        throw UsageError{"unknown command '" + cmd + "'"};
    } catch (const UsageError& e) {
        std::cerr << "viaretarget: " << e.what << " (" << kUsage << ")\n";
        return 2;
    } catch (const vr::InputError& e) {
        std::cerr << "viaretarget: " << e.what() << "\n";
        return 2;
    } catch (const std::exception& e) {
        std::cerr << "viaretarget: internal error: " << e.what() << "\n";
        return 2;
    }
}
