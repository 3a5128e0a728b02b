#include "geometry/geometry.hpp"

#include <gtest/gtest.h>

using namespace cisla;

TEST(Geometry, MicronsRoundToNanometres) {
    EXPECT_EQ(to_dbu(0.16), 160);
    EXPECT_EQ(to_dbu(-0.15), -150);
    EXPECT_EQ(to_dbu(5.04), 5040);
    EXPECT_DOUBLE_EQ(to_um(480), 0.48);
}

TEST(Geometry, GapJustUnderSpaceIsCaught) {
    Region a, b;
    a.insert(make_rect(0, 0, 160, 1000));
    b.insert(make_rect(339, 0, 499, 1000));
    EXPECT_TRUE(closer_than(a, b, 180));
    EXPECT_TRUE(closer_than(b, a, 180));
}

TEST(Geometry, GapAtSpaceIsClean) {
    Region a, b;
    a.insert(make_rect(0, 0, 160, 1000));
    b.insert(make_rect(340, 0, 500, 1000));
    EXPECT_FALSE(closer_than(a, b, 180));
    EXPECT_FALSE(closer_than(b, a, 180));
}

TEST(Geometry, MergedLayerGivesDisjointRectangles) {
    Shapes shapes;
    shapes.add("Metal1.drawing", make_rect(0, 0, 100, 100));
    shapes.add("Metal1.drawing", make_rect(50, 0, 200, 100));
    auto rects = shapes.rectangles("Metal1.drawing");
    ASSERT_EQ(rects.size(), 1u);
    EXPECT_EQ(width_of(rects[0]), 200);
    EXPECT_FALSE(shapes.has("Metal2.drawing"));
}
