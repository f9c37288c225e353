#include "io/template.hpp"

#include <algorithm>
#include <filesystem>

#include "io/error.hpp"
#include "io/lines.hpp"
#include "io/parse.hpp"

namespace vr {

Template readTemplate(const std::string& path) {
    RecordFile file = readRecords(path);
    Template t;
    t.path = path;
    t.name = std::filesystem::path(path).stem().string();
    bool haveSite = false, haveSymmetry = false;
    for (const Record& r : file.records) {
        const std::string& kind = r.fields[0];
        auto fail = [&](const std::string& what) { throw InputError(path, r.line, what); };
        if (kind == "site") {
            if (r.fields.size() != 4) fail("expected 'site NAME WIDTH HEIGHT'");
            if (haveSite) fail("second site record");
            if (!isName(r.fields[1])) fail("bad site name '" + r.fields[1] + "'");
            t.siteName = r.fields[1];
            t.siteWidth = parseCoord(path, r.line, r.fields[2]);
            t.siteHeight = parseCoord(path, r.line, r.fields[3]);
            if (t.siteWidth.steps() <= 0 || t.siteHeight.steps() <= 0) fail("site width and height must be positive");
            haveSite = true;
        } else if (kind == "symmetry") {
            if (r.fields.size() < 2) fail("expected 'symmetry AXES...'");
            if (haveSymmetry) fail("second symmetry record");
            for (std::size_t i = 1; i < r.fields.size(); ++i) {
                const std::string& a = r.fields[i];
                if (a != "X" && a != "Y" && a != "R90") fail("unknown symmetry '" + a + "' (X, Y or R90)");
                if (std::find(t.symmetry.begin(), t.symmetry.end(), a) != t.symmetry.end())
                    fail("symmetry '" + a + "' given twice");
                t.symmetry.push_back(a);
            }
            haveSymmetry = true;
        } else if (kind == "body") {
            if (r.fields.size() != 7) fail("expected 'body PORT LAYER X1 Y1 X2 Y2'");
            BodyPort b;
            b.name = r.fields[1];
            b.layer = r.fields[2];
            b.line = r.line;
            if (!isName(b.name)) fail("bad port name '" + b.name + "'");
            if (b.layer != "pwell" && b.layer != "nwell") fail("body layer '" + b.layer + "' is not pwell or nwell");
            for (const BodyPort& o : t.body)
                if (o.name == b.name) fail("body port " + b.name + " given twice");
            b.box = parseBox(path, r.line, r.fields, 3);
            t.body.push_back(b);
        } else {
            fail("unknown record '" + kind + "'");
        }
    }
    int last = std::max(file.lineCount, 1);
    if (!haveSite) throw InputError(path, last, "no site record");
    if (!haveSymmetry) throw InputError(path, last, "no symmetry record");
    return t;
}

}  // namespace vr
