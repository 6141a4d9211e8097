# Cell layouts
