"""Views written from a built cell: LEF (abstract), and the shared writers for reports."""
