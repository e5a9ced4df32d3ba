* corner
