[library]
cells = ["hand", "over", "over_swapped", "under", "garbled", "no_pininfo"]

[[cell]]
name = "hand"
levels = {A = [1.65, 2.30], A_N = [1.65, 2.30]}

[[cell]]
name = "over"
levels = {A = [1.65, 2.30], A_N = [1.65, 2.30]}

[[cell]]
name = "over_swapped"
levels = {A = [1.65, 2.30], A_N = [1.65, 2.30]}

[[cell]]
name = "under"
levels = {A = [1.65, 2.30], A_N = [1.65, 2.30]}

[[cell]]
name = "garbled"
levels = {A = [1.65, 2.30], A_N = [1.65, 2.30]}

[[cell]]
name = "no_pininfo"
levels = {A = [1.65, 2.30], A_N = [1.65, 2.30]}
