// ------------------------------------------------------------------
// region.rs    Unions and differences of rectangles
// ------------------------------------------------------------------

use super::{Coord, Rect};

/// Area covered by the rectangles, where overlaps count once.
pub fn union_area(rects: &[Rect]) -> i128 {
    let mut edges: Vec<Coord> = rects.iter().filter(|rect| !rect.is_empty()).flat_map(|rect| [rect.x0, rect.x1]).collect();
    edges.sort_unstable();
    edges.dedup();

    let mut area = 0;
    for slab in edges.windows(2) {
        let (left, right) = (slab[0], slab[1]);
        let mut spans: Vec<(Coord, Coord)> = rects
            .iter()
            .filter(|rect| !rect.is_empty() && rect.x0 <= left && rect.x1 >= right)
            .map(|rect| (rect.y0, rect.y1))
            .collect();
        spans.sort_unstable();

        // Covered height of the slab
        let mut covered: Coord = 0;
        let mut top = Coord::MIN;
        for (y0, y1) in spans {
            let start = y0.max(top);
            if y1 > start {
                covered += y1 - start;
            }
            top = top.max(y1);
        }
        area += (right - left) as i128 * covered as i128;
    }
    area
}

/// The rectangles' union when it is exactly one rectangle.
pub fn single_rect(rects: &[Rect]) -> Option<Rect> {
    let extent = rects.iter().filter(|rect| !rect.is_empty()).copied().reduce(|a, b| a.union(&b))?;
    if union_area(rects) == extent.area() {
        Some(extent)
    } else {
        None
    }
}

/// The parts of a rectangle outside every hole, as rectangles that do not overlap.
pub fn subtract(rect: &Rect, holes: &[Rect]) -> Vec<Rect> {
    let mut pieces = vec![*rect];
    for hole in holes {
        pieces = pieces
            .iter()
            .flat_map(|piece| match piece.intersection(hole) {
                None => vec![*piece],
                Some(cut) => [
                    Rect::new(piece.x0, piece.y0, piece.x1, cut.y0),
                    Rect::new(piece.x0, cut.y1, piece.x1, piece.y1),
                    Rect::new(piece.x0, cut.y0, cut.x0, cut.y1),
                    Rect::new(cut.x1, cut.y0, piece.x1, cut.y1),
                ]
                .into_iter()
                .filter(|part| !part.is_empty())
                .collect(),
            })
            .collect();
    }
    pieces
}

/// Whether two rectangles overlap or share an edge of some length, so that they conduct.
pub fn touches(a: &Rect, b: &Rect) -> bool {
    let width = a.x1.min(b.x1) - a.x0.max(b.x0);
    let height = a.y1.min(b.y1) - a.y0.max(b.y0);
    width >= 0 && height >= 0 && (width > 0 || height > 0)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn union_counts_overlaps_once_in_either_order() {
        let mut rects = vec![Rect::new(0, 0, 100, 100), Rect::new(50, 50, 150, 150)];
        assert_eq!(union_area(&rects), 17500);
        rects.reverse();
        assert_eq!(union_area(&rects), 17500);
        rects.push(Rect::new(0, 0, 100, 100));
        assert_eq!(union_area(&rects), 17500);
        rects.push(Rect::new(300, 0, 310, 10));
        assert_eq!(union_area(&rects), 17600);
        assert_eq!(union_area(&[]), 0);
    }

    #[test]
    fn single_rect_needs_a_full_union() {
        let halves = [Rect::new(0, 975, 135, 1345), Rect::new(135, 975, 270, 1345)];
        assert_eq!(single_rect(&halves), Some(Rect::new(0, 975, 270, 1345)));
        let step = [Rect::new(0, 975, 270, 1345), Rect::new(260, 1055, 270, 1425)];
        assert_eq!(single_rect(&step), None);
        let apart = [Rect::new(0, 975, 100, 1345), Rect::new(170, 975, 270, 1345)];
        assert_eq!(single_rect(&apart), None);
        assert_eq!(single_rect(&[]), None);
    }

    #[test]
    fn subtract_leaves_the_sides_of_a_gate() {
        let diff = Rect::new(0, 235, 700, 655);
        let pieces = subtract(&diff, &[Rect::new(300, 105, 450, 2615)]);
        assert_eq!(pieces, vec![Rect::new(0, 235, 300, 655), Rect::new(450, 235, 700, 655)]);
        assert_eq!(union_area(&pieces), diff.area() - 150 * 420);

        // A poly end inside the diffusion leaves it joined around the end
        let pieces = subtract(&diff, &[Rect::new(300, 400, 450, 700)]);
        assert_eq!(union_area(&pieces), diff.area() - 150 * 255);
        assert_eq!(subtract(&diff, &[Rect::new(800, 0, 900, 100)]), vec![diff]);
    }

    #[test]
    fn corners_do_not_conduct() {
        let a = Rect::new(0, 0, 100, 100);
        assert!(touches(&a, &Rect::new(100, 0, 200, 100)));
        assert!(touches(&a, &Rect::new(50, 50, 60, 60)));
        assert!(!touches(&a, &Rect::new(100, 100, 200, 200)));
        assert!(!touches(&a, &Rect::new(101, 0, 200, 100)));
    }
}
