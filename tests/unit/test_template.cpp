// The template reader: the project's hd1 reads; garbled and missing inputs fail.
#include "check.hpp"
#include "io/template.hpp"

int main(int argc, char** argv) {
    const std::string src = vrtest::sourceDir(argc, argv);
    const std::string cases = src + "/tests/cases/templates/";

    vr::Template t = vr::readTemplate(src + "/tech/templates/hd1.tmpl");
    CHECK(t.name == "hd1");
    CHECK(t.siteName == "unithd");
    CHECK(t.siteWidth.um() == "0.460");
    CHECK(t.siteHeight.um() == "2.720");
    CHECK(t.symmetry.size() == 2 && t.symmetry[0] == "X" && t.symmetry[1] == "Y");
    CHECK(t.body.size() == 2);
    CHECK(t.body.size() == 2 && t.body[0].name == "VNB" && t.body[0].layer == "pwell" &&
          t.body[0].box.y1.um() == "-0.085");
    CHECK(t.body.size() == 2 && t.body[1].name == "VPB" && t.body[1].layer == "nwell");

    CHECK_ERROR(vr::readTemplate(cases + "garbled.tmpl"), cases + "garbled.tmpl:3: ", "'2.7x2' is not a number");
    CHECK_ERROR(vr::readTemplate(cases + "no_site.tmpl"), cases + "no_site.tmpl:2: ", "no site record");
    CHECK_ERROR(vr::readTemplate(cases + "unknown_record.tmpl"), cases + "unknown_record.tmpl:4: ", "unknown record 'rail'");
    CHECK_ERROR(vr::readTemplate(cases + "body_on_li1.tmpl"), cases + "body_on_li1.tmpl:4: ", "not pwell or nwell");
    CHECK_ERROR(vr::readTemplate(cases + "nosuch.tmpl"), cases + "nosuch.tmpl: ", "cannot open");
    return vrtest::finish("template");
}
