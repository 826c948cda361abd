#include <gtest/gtest.h>

#include "support.h"

#include <map>
#include <set>
#include <string>

#include "liberty/boolean.h"

using racorr::liberty::Expression;
using racorr::liberty::ExpressionError;

namespace {

using racorr::support::message_of;

bool at(const Expression& expression, bool a, bool b, bool c = false) {
  return expression.evaluate({{"A", a}, {"B", b}, {"C", c}});
}

}  // namespace

// TRUTH TABLES

TEST(Boolean, Nor3TruthTable) {
  Expression nor3("(!A * !B * !C)");
  for (int row = 0; row < 8; ++row) {
    bool a = row & 1, b = row & 2, c = row & 4;
    EXPECT_EQ(at(nor3, a, b, c), row == 0) << "row " << row;
  }
}

TEST(Boolean, XorAndPostfixNot) {
  Expression exclusive("A ^ B");
  EXPECT_FALSE(at(exclusive, false, false));
  EXPECT_TRUE(at(exclusive, true, false));
  EXPECT_TRUE(at(exclusive, false, true));
  EXPECT_FALSE(at(exclusive, true, true));

  Expression inverted("A'");
  EXPECT_TRUE(at(inverted, false, false));
  EXPECT_FALSE(at(inverted, true, false));
}

TEST(Boolean, JuxtapositionIsAnd) {
  Expression both("A B");
  EXPECT_FALSE(at(both, true, false));
  EXPECT_FALSE(at(both, false, true));
  EXPECT_TRUE(at(both, true, true));
}

TEST(Boolean, PlusAndBarAreOr) {
  Expression any("A+B|C");
  EXPECT_FALSE(at(any, false, false, false));
  EXPECT_TRUE(at(any, true, false, false));
  EXPECT_TRUE(at(any, false, true, false));
  EXPECT_TRUE(at(any, false, false, true));
}

TEST(Boolean, AndBindsTighterThanOr) {
  Expression mixed("A + B * C");
  EXPECT_TRUE(at(mixed, true, false, false));
  EXPECT_FALSE(at(mixed, false, true, false));
  EXPECT_TRUE(at(mixed, false, true, true));
}

TEST(Boolean, XorBindsTighterThanAnd) {
  Expression mixed("A ^ B * C");
  EXPECT_FALSE(at(mixed, true, false, false));
  EXPECT_TRUE(at(mixed, true, false, true));
}

TEST(Boolean, Constants) {
  EXPECT_TRUE(Expression("1").evaluate({}));
  EXPECT_FALSE(Expression("0").evaluate({}));
  EXPECT_FALSE(at(Expression("A * 0"), true, true));
  EXPECT_TRUE(at(Expression("A + 1"), false, false));
}

TEST(Boolean, Variables) {
  EXPECT_EQ(Expression("(!A * !B * !C)").variables(), (std::set<std::string>{"A", "B", "C"}));
  EXPECT_EQ(Expression("A1 + A1 * B2").variables(), (std::set<std::string>{"A1", "B2"}));
  EXPECT_TRUE(Expression("1").variables().empty());
}

// GARBLED INPUT

TEST(Boolean, GarbledExpressionsThrow) {
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "(A *", message_of<ExpressionError>([] { Expression("(A *"); }));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "A )", message_of<ExpressionError>([] { Expression("A )"); }));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "empty", message_of<ExpressionError>([] { Expression(""); }));
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "3B", message_of<ExpressionError>([] { Expression("3B"); }));
}

TEST(Boolean, MissingPinValueThrows) {
  EXPECT_PRED_FORMAT2(testing::IsSubstring, "C",
                      message_of<ExpressionError>([] { Expression("A * C").evaluate({{"A", true}}); }));
}
