aqu::mimarray -name aqu_mimarray -unit 1p -rows 4 -cols 4 -pattern centroid -dummies 1
