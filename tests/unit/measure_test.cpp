#include "measure/measure.hpp"

#include <gtest/gtest.h>

#include <cmath>

using namespace cisla;

namespace {

// Node A has two diffusions, 3 um and 1 um from node B's, in the order given
Cell probe(bool near_first) {
    Cell cell;
    cell.name = "probe";
    const Rect near = make_rect(4000, 0, 4500, 500);
    const Rect far = make_rect(2000, 0, 2500, 500);
    cell.diffusions["A/nmos"] = near_first ? std::vector<Rect>{near, far} : std::vector<Rect>{far, near};
    cell.diffusions["B/nmos"] = {make_rect(5500, 0, 6000, 500)};
    cell.diffusions["C/pmos"] = {make_rect(7500, 3000, 8000, 3500)};
    return cell;
}

}  // namespace

TEST(Measure, LeastOfUnequalDistancesInBothOrders) {
    EXPECT_DOUBLE_EQ(node_spacing(probe(true), "A/nmos", "B/nmos"), 1000.0);
    EXPECT_DOUBLE_EQ(node_spacing(probe(false), "A/nmos", "B/nmos"), 1000.0);
    EXPECT_DOUBLE_EQ(node_spacing(probe(false), "B/nmos", "A/nmos"), 1000.0);
}

TEST(Measure, DiagonalNeighboursAreMeasuredCornerToCorner) {
    EXPECT_DOUBLE_EQ(node_spacing(probe(true), "B/nmos", "C/pmos"), std::hypot(1500.0, 2500.0));
}

TEST(Measure, MissingNodeFails) {
    EXPECT_THROW(node_spacing(probe(true), "A/nmos", "D/nmos"), MeasureError);
    EXPECT_THROW(node_spacing(probe(true), "A/pmos", "B/nmos"), MeasureError);
}

TEST(Measure, CellWithoutDiffusionsFails) {
    Cell cell;
    cell.name = "empty";
    EXPECT_THROW(node_spacing(cell, "A/nmos", "B/nmos"), MeasureError);
}

TEST(Measure, NodeAgainstItselfFails) {
    EXPECT_THROW(node_spacing(probe(true), "A/nmos", "A/nmos"), MeasureError);
}
