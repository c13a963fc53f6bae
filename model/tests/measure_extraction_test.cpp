// -----------------------------------------------------------------------------
// measure_extraction_test.cpp    net capacitance of extracted netlists
// -----------------------------------------------------------------------------
#include "measure/extraction.hpp"

#include "measure/capi.hpp"
#include "measure/checks.hpp"

#include <gtest/gtest.h>

#include <string>

using namespace pll::measure;

namespace {

std::string case_file(const std::string& name)
{
    return "tests/cases/" + name;
}

}  // namespace

TEST(NetCapacitance, KnownAnswer)
{
    std::string path = case_file("extraction_known.spice");
    EXPECT_NEAR(net_capacitance(path, "I"), 2.25e-15, 1e-27);
    EXPECT_NEAR(net_capacitance(path, "clock"), 0.5e-15, 1e-27);
    EXPECT_NEAR(net_capacitance(path, "VSS"), 3.00325e-12, 1e-24);
}

TEST(NetCapacitance, CaseOfNamesAndSuffixesAsInSpice)
{
    // c2 is written in lower case with a femto suffix, C4 joins IB to itself
    EXPECT_NEAR(net_capacitance(case_file("extraction_known.spice"), "IB"), 2.0e-15, 1e-27);
    EXPECT_NEAR(net_capacitance(case_file("extraction_known.spice"), "ib"), 2.0e-15, 1e-27);
}

TEST(NetCapacitance, AbsentNetOrFileFails)
{
    EXPECT_THROW(net_capacitance(case_file("extraction_known.spice"), "QB"), MeasureError);
    EXPECT_THROW(net_capacitance(case_file("extraction_known.spice"), ""), MeasureError);
    EXPECT_THROW(net_capacitance(case_file("extraction_missing.spice"), "I"), MeasureError);
}

TEST(NetCapacitance, GarbledCardsFail)
{
    // each file has a good capacitor on I before the bad card
    for (const char* name : {"extraction_garbled.spice", "extraction_fields.spice",
                             "extraction_negative.spice"})
        EXPECT_THROW(net_capacitance(case_file(name), "I"), MeasureError) << name;
}

TEST(NetCapacitance, MessageNamesTheLine)
{
    try {
        net_capacitance(case_file("extraction_garbled.spice"), "I");
        FAIL() << "no error";
    } catch (const MeasureError& error) {
        EXPECT_NE(std::string(error.what()).find("line 4"), std::string::npos) << error.what();
    }
}

TEST(NetCapacitance, ThroughTheCInterface)
{
    double result = 0.0;
    char   message[256];
    ASSERT_EQ(measure_net_capacitance("tests/cases/extraction_known.spice", "I", &result, message,
                                      sizeof message),
              MEASURE_OK)
        << message;
    EXPECT_NEAR(result, 2.25e-15, 1e-27);
    EXPECT_EQ(measure_net_capacitance("tests/cases/extraction_known.spice", nullptr, &result,
                                      message, sizeof message),
              MEASURE_FAILED);
    EXPECT_EQ(measure_net_capacitance("tests/cases/extraction_known.spice", "Q", &result, message,
                                      sizeof message),
              MEASURE_FAILED);
    EXPECT_NE(std::string(message).find("no capacitor on net Q"), std::string::npos) << message;
}
