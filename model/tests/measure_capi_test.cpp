// -----------------------------------------------------------------------------
// measure_capi_test.cpp    C interface codes, messages and buffers
// -----------------------------------------------------------------------------
#include "measure/capi.hpp"

#include "signals.hpp"

#include <gtest/gtest.h>

#include <string>
#include <vector>

TEST(CInterface, ResultAndEmptyMessageOnSuccess)
{
    std::vector<double> time = {0, 1, 2, 3}, value = {0, 0, 1.8, 1.8}, edges(4);
    size_t              count = 99;
    char                message[64] = "stale";
    ASSERT_EQ(measure_crossings(time.data(), 4, value.data(), 4, 0.9, 1, edges.data(), &count,
                                message, sizeof message),
              MEASURE_OK);
    EXPECT_EQ(count, 1u);
    EXPECT_DOUBLE_EQ(edges[0], 1.5);
    EXPECT_STREQ(message, "");
}

TEST(CInterface, FailureCodeAndReason)
{
    std::vector<double> time = {0, 1, 2}, value = {0, 1, 2};
    double              result = 0.0;
    char                message[256];
    EXPECT_EQ(measure_mean_over(time.data(), 3, value.data(), 3, 1.0, 5.0, &result, message,
                                sizeof message),
              MEASURE_FAILED);
    EXPECT_NE(std::string(message).find("not inside the run"), std::string::npos) << message;
}

TEST(CInterface, LengthsAreCheckedOneByOne)
{
    std::vector<double> time = {0, 1, 2}, value = {0, 1};
    double              result = 0.0;
    char                message[256];
    EXPECT_EQ(measure_mean_over(time.data(), 3, value.data(), 2, 0.0, 1.0, &result, message,
                                sizeof message),
              MEASURE_FAILED);
    EXPECT_EQ(measure_mean_over(time.data(), 3, nullptr, 3, 0.0, 1.0, &result, message,
                                sizeof message),
              MEASURE_FAILED);
}

TEST(CInterface, UndershootGivesValueAndTime)
{
    std::vector<double> times = {0, 1, 2, 3, 4}, spacing = {2, 1, -1, -3, -2};
    double              value = 0.0, time = 0.0;
    char                message[256];
    ASSERT_EQ(measure_step_undershoot(times.data(), 5, spacing.data(), 5, 0.0, &value, &time,
                                      message, sizeof message),
              MEASURE_OK);
    EXPECT_DOUBLE_EQ(value, -3.0);
    EXPECT_DOUBLE_EQ(time, 3.0);
    EXPECT_EQ(measure_step_undershoot(times.data(), 5, spacing.data(), 4, 0.0, &value, &time,
                                      message, sizeof message),
              MEASURE_FAILED);
    EXPECT_EQ(measure_step_undershoot(times.data(), 5, spacing.data(), 5, 0.0, &value, nullptr,
                                      message, sizeof message),
              MEASURE_FAILED);
}

TEST(CInterface, SamplingClearanceNeedsBothEdgeLists)
{
    std::vector<double> clock = {20e-9, 40e-9}, data = {24e-9, 36.5e-9};
    double              result = 0.0;
    char                message[256];
    ASSERT_EQ(measure_sampling_clearance(clock.data(), 2, data.data(), 2, &result, message,
                                         sizeof message),
              MEASURE_OK);
    EXPECT_NEAR(result, 3.5e-9, 1e-15);
    EXPECT_EQ(measure_sampling_clearance(clock.data(), 2, nullptr, 0, &result, message,
                                         sizeof message),
              MEASURE_FAILED);
    EXPECT_NE(std::string(message).find("data edges"), std::string::npos) << message;
}

TEST(CInterface, ShortMessageBufferIsCut)
{
    char   message[8];
    double result = 0.0;
    EXPECT_EQ(measure_spur_dbc(0.0, 1e8, 1.25e8, &result, message, sizeof message),
              MEASURE_FAILED);
    EXPECT_EQ(std::string(message).size(), 7u);
}

TEST(CInterface, FileInTwoCalls)
{
    const char* path = "tests/cases/wrdata_repeated.txt";
    size_t      rows = 0;
    char        message[256];
    ASSERT_EQ(measure_wrdata_rows(path, 2, &rows, message, sizeof message), MEASURE_OK)
        << message;
    ASSERT_EQ(rows, 3u);
    std::vector<double> table(rows * 3);
    ASSERT_EQ(measure_wrdata_fill(path, 2, table.data(), rows, message, sizeof message),
              MEASURE_OK);
    EXPECT_EQ(table, (std::vector<double>{0.0, 1.0, 2.0, 1e-12, 5.0, 6.0, 2e-12, 7.0, 8.0}));
    EXPECT_EQ(measure_wrdata_fill(path, 2, table.data(), 2, message, sizeof message),
              MEASURE_FAILED);
    EXPECT_EQ(measure_wrdata_rows("tests/cases/wrdata_garbled.txt", 2, &rows, message,
                                  sizeof message),
              MEASURE_FAILED);
}

TEST(CInterface, TableRowsAreTraces)
{
    // two traces on one axis, rising 20 to 80 % in 0.6 and in 1.2
    std::vector<double> time  = {0, 1, 2, 3, 4};
    std::vector<double> table = {0, 1, 1, 1, 1,
                                 0, 0.5, 1, 1, 1};
    double result = 0.0;
    char   message[256];
    ASSERT_EQ(measure_slowest_transition(time.data(), 5, table.data(), 2, 5, -1.0, 1, 0.2, 0.8,
                                         &result, message, sizeof message),
              MEASURE_OK)
        << message;
    EXPECT_NEAR(result, 1.2, 1e-12);
    ASSERT_EQ(measure_slowest_transition(time.data(), 5, table.data(), 1, 5, -1.0, 1, 0.2, 0.8,
                                         &result, message, sizeof message),
              MEASURE_OK);
    EXPECT_NEAR(result, 0.6, 1e-12);
    EXPECT_EQ(measure_slowest_transition(time.data(), 5, nullptr, 2, 5, -1.0, 1, 0.2, 0.8,
                                         &result, message, sizeof message),
              MEASURE_FAILED);
    EXPECT_EQ(measure_slowest_transition(time.data(), 5, table.data(), 2, 4, -1.0, 1, 0.2, 0.8,
                                         &result, message, sizeof message),
              MEASURE_FAILED);
}

TEST(CInterface, DividerTableAndWholeCounts)
{
    // drive, then the I, Q and D2 pairs on one axis; D2 divides by 2 only
    std::vector<double> time = pll::test::grid(0, 11e-9, 11001), table;
    const double        rates[8] = {4e9, 4e9, 2e9, 2e9, 2e9, 2e9, 2e9, 2e9};
    for (size_t row = 0; row < 8; ++row) {
        std::vector<double> side = pll::test::sine(time, rates[row], row % 2 ? -1.0 : 1.0, 0.0,
                                                   -0.7);
        table.insert(table.end(), side.begin(), side.end());
    }
    int64_t i = -1, q = -1, d2 = -1;
    char    message[256];
    ASSERT_EQ(measure_divider_miscounts(time.data(), 11001, table.data(), 8, 11001, 4e9, 12, 32,
                                        &i, &q, &d2, message, sizeof message),
              MEASURE_OK)
        << message;
    EXPECT_EQ(i, 0);
    EXPECT_EQ(q, 0);
    EXPECT_EQ(d2, 15);
    EXPECT_EQ(measure_divider_miscounts(time.data(), 11001, table.data(), 7, 11001, 4e9, 12, 32,
                                        &i, &q, &d2, message, sizeof message),
              MEASURE_FAILED);
    EXPECT_EQ(measure_divider_miscounts(time.data(), 11001, table.data(), 8, 11001, 4e9, 12, 40,
                                        &i, &q, &d2, message, sizeof message),
              MEASURE_FAILED);
}

TEST(CInterface, HeldStageAsAFlag)
{
    std::vector<double> time = {0, 1e-9, 2e-9, 3e-9}, value = {0.5, 0.5, 0.5, 0.5};
    int                 held = -1;
    double              frequency = -1.0;
    char                message[256];
    ASSERT_EQ(measure_free_rate(time.data(), 4, value.data(), 4, 0.0, 2e-9, 0.2, 4, &held,
                                &frequency, message, sizeof message),
              MEASURE_OK)
        << message;
    EXPECT_EQ(held, 1);
    EXPECT_EQ(frequency, 0.0);
    EXPECT_EQ(measure_free_rate(time.data(), 4, value.data(), 3, 0.0, 2e-9, 0.2, 4, &held,
                                &frequency, message, sizeof message),
              MEASURE_FAILED);
}

TEST(CInterface, ChainDelayReadsItsStages)
{
    std::vector<double>  edges  = {0.0, 1e-9, 2e-9, 3e-9, 0.3e-9, 2.3e-9, 0.8e-9};
    std::vector<int64_t> counts = {4, 2, 1};
    std::vector<double>  each(2);
    double               total = 0.0;
    char                 message[256];
    ASSERT_EQ(measure_chain_delay(edges.data(), edges.size(), counts.data(), counts.size(),
                                  &total, each.data(), message, sizeof message),
              MEASURE_OK)
        << message;
    EXPECT_NEAR(each[0], 0.3e-9, 1e-18);
    EXPECT_NEAR(each[1], 0.5e-9, 1e-18);
    EXPECT_NEAR(total, 0.8e-9, 1e-18);

    counts = {4, 2, 2};
    EXPECT_EQ(measure_chain_delay(edges.data(), edges.size(), counts.data(), counts.size(),
                                  &total, each.data(), message, sizeof message),
              MEASURE_FAILED);
}
